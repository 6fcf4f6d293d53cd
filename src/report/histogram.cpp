#include "report/histogram.h"

#include "common/model.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

namespace amtis {

namespace {

std::string escaped(const std::string &text)
{
    std::string out;
    for (char c : text)
        switch (c) {
        case '<': out += "&lt;"; break;
        case '>': out += "&gt;"; break;
        case '&': out += "&amp;"; break;
        case '"': out += "&quot;"; break;
        default: out += c;
        }
    return out;
}

}  // namespace

Histogram::Histogram() : counts(bins(), 0) {}

Histogram::Histogram(double low, double high, double width, int digits)
    : low(low), high(high), width(width), digits(digits)
{
    if (!(width > 0) || !(high > low))
        throw Error("Report", "histogram bins from " + std::to_string(low) + " to " + std::to_string(high) + " in steps of " +
                                  std::to_string(width));
    counts.assign(bins(), 0);
}

int Histogram::bins() const
{
    return static_cast<int>(std::lround((high - low) / width)) + 2;
}

int Histogram::bin(double value) const
{
    if (!std::isfinite(value))
        throw Error("Report", "a signed error that is not a number");

    // edges such as 0.02 fC are not exact in binary, so a value within a billionth of a bin of an
    // edge counts as on it
    double steps = (value - low) / width;
    if (std::fabs(steps - std::round(steps)) < 1e-9)
        steps = std::round(steps);
    if (steps < 0)
        return 0;
    if (steps >= bins() - 2)
        return bins() - 1;
    return 1 + static_cast<int>(std::floor(steps));
}

std::string Histogram::label(int bin) const
{
    const auto edge = [&](int step) {
        const double value = low + step * width;
        return std::fabs(value) < 1e-9 * width ? 0.0 : value;
    };
    char text[64];
    if (bin <= 0)
        std::snprintf(text, sizeof text, "< %.*f", digits, low);
    else if (bin >= bins() - 1)
        std::snprintf(text, sizeof text, ">= %.*f", digits, high);
    else
        std::snprintf(text, sizeof text, "%.*f to %.*f", digits, edge(bin - 1), digits, edge(bin));
    return text;
}

void Histogram::add(double value)
{
    ++counts[bin(value)];
}

int Histogram::total() const
{
    int sum = 0;
    for (int count : counts)
        sum += count;
    return sum;
}

std::string histogram_header(const std::vector<std::string> &leading, const Histogram &like)
{
    std::string text = "|";
    for (const auto &column : leading)
        text += " " + column + " |";
    for (int b = 0; b < like.bins(); ++b)
        text += " " + like.label(b) + " |";
    text += "\n|";
    for (size_t b = 0; b < leading.size() + like.bins(); ++b)
        text += "---|";
    return text + "\n";
}

std::string histogram_row(const Histogram &histogram)
{
    std::string text = "|";
    for (int count : histogram.counts)
        text += " " + std::to_string(count) + " |";
    return text + "\n";
}

std::string histogram_svg(const std::string &title, const std::string &axis, const Histogram &histogram)
{
    const int bins = histogram.bins();
    const int bar = 40, gap = 4, left = 50, top = 40, plot = 200, bottom = 70;
    const int width = left + bins * (bar + gap) + 20;
    const int height = top + plot + bottom;
    const int most = std::max(1, *std::max_element(histogram.counts.begin(), histogram.counts.end()));

    std::ostringstream out;
    out << "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"" << width << "\" height=\"" << height
        << "\" font-family=\"sans-serif\" font-size=\"11\">\n";
    out << "<text x=\"" << left << "\" y=\"20\" font-size=\"13\">" << escaped(title) << " (" << histogram.total()
        << " entries)</text>\n";
    out << "<line x1=\"" << left << "\" y1=\"" << top + plot << "\" x2=\"" << width - 20 << "\" y2=\"" << top + plot
        << "\" stroke=\"black\"/>\n";
    for (int b = 0; b < bins; ++b) {
        const int count = histogram.counts[b];
        const int h = static_cast<int>(std::lround(static_cast<double>(plot) * count / most));
        const int x = left + b * (bar + gap);
        out << "<rect x=\"" << x << "\" y=\"" << top + plot - h << "\" width=\"" << bar << "\" height=\"" << h
            << "\" fill=\"#4a7ab5\"/>\n";
        out << "<text x=\"" << x + bar / 2 << "\" y=\"" << top + plot - h - 4 << "\" text-anchor=\"middle\">" << count
            << "</text>\n";
        out << "<text x=\"" << x + bar / 2 << "\" y=\"" << top + plot + 14 << "\" text-anchor=\"end\" transform=\"rotate(-45 "
            << x + bar / 2 << " " << top + plot + 14 << ")\">" << escaped(histogram.label(b)) << "</text>\n";
    }
    out << "<text x=\"" << left + bins * (bar + gap) / 2 << "\" y=\"" << height - 6
        << "\" text-anchor=\"middle\">" << escaped(axis) << "</text>\n";
    out << "</svg>\n";
    return out.str();
}

}  // namespace amtis
