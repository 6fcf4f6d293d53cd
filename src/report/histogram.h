#pragma once

#include <string>
#include <vector>

namespace amtis {

// signed errors in bins of width from low to high, and one bin beyond each end; a bin holds its lower
// edge, so with the defaults (percent, bins of 0.5% from -3% to 3%) 0% falls in [0, 0.5) and 3% in the
// bin above 3%
struct Histogram {
    double low = -3.0;
    double high = 3.0;
    double width = 0.5;
    int digits = 1;                 // of the labels
    std::vector<int> counts;

    Histogram();
    Histogram(double low, double high, double width, int digits);

    int bins() const;
    int bin(double value) const;
    std::string label(int bin) const;

    void add(double value);
    int total() const;
};

// a bar chart of the histogram, fixed size, with the bin labels under the bars and axis below them
std::string histogram_svg(const std::string &title, const std::string &axis, const Histogram &histogram);

// a markdown table of histograms, the leading columns first and then one column for each bin of the
// histogram given as like; a row ends with the bin counts
std::string histogram_header(const std::vector<std::string> &leading, const Histogram &like = Histogram());
std::string histogram_row(const Histogram &histogram);

}  // namespace amtis
