#include "report/histogram.h"

#include "expect_error.h"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>

using namespace amtis;

TEST(Histogram, ValuesOnBinEdgesGoToTheBinAbove)
{
    EXPECT_EQ(Histogram::bins(), 14);
    EXPECT_EQ(Histogram::bin(-3.0001), 0);
    EXPECT_EQ(Histogram::bin(-3.0), 1);
    EXPECT_EQ(Histogram::bin(-2.5), 2);
    EXPECT_EQ(Histogram::bin(-0.0001), 6);
    EXPECT_EQ(Histogram::bin(0.0), 7);
    EXPECT_EQ(Histogram::bin(0.5), 8);
    EXPECT_EQ(Histogram::bin(2.9999), 12);
    EXPECT_EQ(Histogram::bin(3.0), 13);
    EXPECT_EQ(Histogram::label(0), "< -3.0");
    EXPECT_EQ(Histogram::label(7), "0.0 to 0.5");
    EXPECT_EQ(Histogram::label(13), ">= 3.0");
}

TEST(Histogram, RefusesANumberThatIsNot)
{
    expect_error([] { Histogram::bin(std::numeric_limits<double>::quiet_NaN()); }, "Report");
    expect_error([] { Histogram::bin(std::numeric_limits<double>::infinity()); }, "Report");
}

TEST(Histogram, ChartHasOneBarPerBinAndEscapesLabels)
{
    Histogram histogram;
    histogram.add(-4);
    histogram.add(0.2);
    histogram.add(0.3);
    const std::string svg = histogram_svg("A < B", "signed error, %", histogram);
    size_t bars = 0;
    for (size_t at = svg.find("<rect"); at != std::string::npos; at = svg.find("<rect", at + 1))
        ++bars;
    EXPECT_EQ(bars, 14u);
    EXPECT_NE(svg.find("A &lt; B (3 entries)"), std::string::npos);
    EXPECT_NE(svg.find("&gt;= 3.0"), std::string::npos);
    EXPECT_EQ(histogram_row(histogram), "| 1 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 |\n");
}
