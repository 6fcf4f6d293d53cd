#include "common/model.h"
#include "screen/design.h"

#include "expect_error.h"
#include "scratch.h"
#include "project_paths.h"

#include <gtest/gtest.h>

#include <fstream>
#include <functional>
#include <locale>
#include <sstream>
#include <string>
#include <vector>

using namespace amtis;

namespace {

int column_sum(const std::vector<DesignRow> &design, int column)
{
    int sum = 0;
    for (const DesignRow &row : design)
        sum += row[column];
    return sum;
}

int column_product(const std::vector<DesignRow> &design, int a, int b)
{
    int sum = 0;
    for (const DesignRow &row : design)
        sum += row[a] * row[b];
    return sum;
}

std::vector<std::string> lines(const std::string &text)
{
    std::vector<std::string> result;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);)
        result.push_back(line);
    return result;
}

std::string write_case(const std::string &name, const std::string &text)
{
    const std::string path = scratch_folder("design") + "/" + name;
    std::ofstream(path) << text;
    return path;
}

struct CommaDecimal : std::numpunct<char> {
    char do_decimal_point() const override { return ','; }
};

}  // namespace

TEST(Design, FoldedColumnsOrthogonalAndBalanced)
{
    const std::vector<DesignRow> design = folded_design();
    ASSERT_EQ(design.size(), 24u);

    for (int a = 0; a < 11; ++a) {
        EXPECT_EQ(column_sum(design, a), 0) << "column " << a + 1;
        for (int b = a + 1; b < 11; ++b)
            EXPECT_EQ(column_product(design, a, b), 0) << "columns " << a + 1 << " and " << b + 1;
    }
}

TEST(Design, HalfColumnsOrthogonalAndBalanced)
{
    const std::vector<DesignRow> design = plackett_burman_12();
    ASSERT_EQ(design.size(), 12u);

    for (const DesignRow &row : design)
        for (int value : row)
            EXPECT_TRUE(value == 1 || value == -1);

    // six +1 and six -1 in every column
    for (int a = 0; a < 11; ++a) {
        EXPECT_EQ(column_sum(design, a), 0) << "column " << a + 1;
        for (int b = a + 1; b < 11; ++b)
            EXPECT_EQ(column_product(design, a, b), 0) << "columns " << a + 1 << " and " << b + 1;
    }
}

TEST(Design, FirstRowIsGenerator)
{
    const DesignRow generator = {+1, +1, -1, +1, +1, +1, -1, -1, -1, +1, -1};

    EXPECT_EQ(plackett_burman_12().front(), generator);
}

TEST(Design, RowsShiftRight)
{
    const std::vector<DesignRow> design = plackett_burman_12();

    for (int i = 1; i < 11; ++i) {
        EXPECT_EQ(design[i][0], design[i - 1][10]) << "row " << i + 1;
        for (int j = 1; j < 11; ++j)
            EXPECT_EQ(design[i][j], design[i - 1][j - 1]) << "row " << i + 1 << " column " << j + 1;
    }
}

TEST(Design, RowTwelveAllMinus)
{
    DesignRow low;
    low.fill(-1);

    EXPECT_EQ(plackett_burman_12()[11], low);
}

TEST(Design, FoldOverNegatesFirstTwelve)
{
    const std::vector<DesignRow> design = folded_design();

    for (int i = 0; i < 12; ++i) {
        EXPECT_EQ(design[i], plackett_burman_12()[i]);
        for (int j = 0; j < 11; ++j)
            EXPECT_EQ(design[i + 12][j], -design[i][j]) << "row " << i + 13 << " column " << j + 1;
    }
}

TEST(Design, RunListMatchesCase)
{
    const std::string expected =
        read_run_list_case(source_folder() + "/tests/cases/screening_runs.csv");
    const std::string actual =
        run_list_csv({{Variant::wide, run_list(Variant::wide)}, {Variant::narrow, run_list(Variant::narrow)}});

    const std::vector<std::string> expected_lines = lines(expected), actual_lines = lines(actual);
    ASSERT_EQ(actual_lines.size(), 49u);
    ASSERT_EQ(actual_lines.size(), expected_lines.size());
    for (size_t i = 0; i < expected_lines.size(); ++i)
        EXPECT_EQ(actual_lines[i], expected_lines[i]) << "record " << i;
}

TEST(Design, MissingCaseFails)
{
    const std::string path = scratch_folder("design") + "/screening_runs.csv";

    expect_error([&] { read_run_list_case(path); }, "Screening");
}

TEST(Design, GarbledCaseFails)
{
    const std::string path = write_case("screening_runs.csv", "# comment\n"
                                                              "variant,run,vdd_v,temperature_c,slew_ns,load_pf,corner,pulse\n"
                                                              "wide,1,1.950,125.00,0.0200,0.0500,ff\n");

    expect_error([&] { read_run_list_case(path); }, "Screening");
}

TEST(Design, CaseReaderDropsComments)
{
    const std::string path = write_case("screening_runs.csv", "# comment\n"
                                                              "variant,run,vdd_v,temperature_c,slew_ns,load_pf,corner,pulse\n"
                                                              "wide,1,1.950,125.00,0.0200,0.0500,ff,I1\n");

    EXPECT_EQ(read_run_list_case(path), "variant,run,vdd_v,temperature_c,slew_ns,load_pf,corner,pulse\n"
                                        "wide,1,1.950,125.00,0.0200,0.0500,ff,I1\n");
}

TEST(Design, CsvIgnoresGlobalLocale)
{
    const std::locale saved = std::locale::global(std::locale(std::locale::classic(), new CommaDecimal));
    const std::string text = run_list_csv({{Variant::narrow, run_list(Variant::narrow)}});
    std::locale::global(saved);

    EXPECT_EQ(lines(text).at(1), "narrow,1,1.980,27.50,0.0900,0.0110,tt,I1");
}

TEST(Design, CentrePoint)
{
    const Levels wide = centre_point(Variant::wide);
    EXPECT_NEAR(wide.vdd, 1.675, 1e-12);
    EXPECT_NEAR(wide.temp, 42.5, 1e-12);
    EXPECT_NEAR(wide.slew, 0.51, 1e-12);
    EXPECT_NEAR(wide.load, 0.026, 1e-12);
    EXPECT_EQ(wide.process, "tt");
    EXPECT_EQ(wide.pulse, "I1");

    const Levels narrow = centre_point(Variant::narrow);
    EXPECT_NEAR(narrow.vdd, 1.80, 1e-12);
    EXPECT_NEAR(narrow.temp, 25, 1e-12);
    EXPECT_NEAR(narrow.slew, 0.1, 1e-12);
    EXPECT_NEAR(narrow.load, 0.010, 1e-12);
    EXPECT_EQ(narrow.process, "tt");
    EXPECT_EQ(narrow.pulse, "I1");
}

TEST(Design, OneAtATimeMovesOneFactor)
{
    const Levels centre = centre_point(Variant::wide);

    const Levels cold = one_at_a_time(Variant::wide, "temperature", -1);
    EXPECT_EQ(cold.temp, -40);
    EXPECT_EQ(cold.vdd, centre.vdd);
    EXPECT_EQ(cold.slew, centre.slew);
    EXPECT_EQ(cold.load, centre.load);
    EXPECT_EQ(cold.process, "tt");
    EXPECT_EQ(cold.pulse, "I1");

    const Levels fast = one_at_a_time(Variant::wide, "corner", +1);
    EXPECT_EQ(fast.process, "ff");
    EXPECT_EQ(fast.temp, centre.temp);

    EXPECT_EQ(one_at_a_time(Variant::narrow, "corner", -1).process, "ss");
    EXPECT_EQ(one_at_a_time(Variant::narrow, "pulse", -1).pulse, "I2");
    EXPECT_EQ(one_at_a_time(Variant::narrow, "load", +1).load, 0.011);
}

TEST(Design, OneAtATimeUnknownFactorFails)
{
    expect_error([] { one_at_a_time(Variant::wide, "frequency", +1); }, "Screening");
    expect_error([] { one_at_a_time(Variant::narrow, "vdd", 0); }, "Screening");
}
