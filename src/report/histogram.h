#pragma once

#include <string>
#include <vector>

namespace amtis {

// signed error in percent, bins of 0.5% from -3% to 3% and one bin beyond each end; a bin holds
// its lower edge, so 0% falls in [0, 0.5) and 3% in the bin above 3%
struct Histogram {
    static constexpr double low = -3.0;
    static constexpr double high = 3.0;
    static constexpr double width = 0.5;

    std::vector<int> counts = std::vector<int>(bins(), 0);

    static int bins();
    static int bin(double signed_pct);
    static std::string label(int bin);

    void add(double signed_pct);
    int total() const;
};

// a bar chart of the histogram, fixed size, with the bin labels under the bars and axis below them
std::string histogram_svg(const std::string &title, const std::string &axis, const Histogram &histogram);

// a markdown table of histograms, the leading columns first; a row ends with the bin counts
std::string histogram_header(const std::vector<std::string> &leading);
std::string histogram_row(const Histogram &histogram);

}  // namespace amtis
