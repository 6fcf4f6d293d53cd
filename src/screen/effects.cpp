#include "screen/effects.h"

#include "common/model.h"

#include <algorithm>
#include <cmath>
#include <numeric>
#include <sstream>

namespace amtis {

namespace {

constexpr size_t factor_columns = 6;

}  // namespace

std::vector<double> column_effects(const std::vector<DesignRow> &design, const std::vector<double> &response)
{
    if (design.empty())
        throw Error("Screening", "the design has no runs");
    if (response.size() != design.size())
        throw Error("Screening", "a response of " + std::to_string(response.size()) + " values for a design of " +
                                     std::to_string(design.size()) + " runs");
    for (size_t i = 0; i < response.size(); ++i)
        if (!std::isfinite(response[i]))
            throw Error("Screening", "run " + std::to_string(i + 1) + " has no finite response");

    // 2 * sum / N rather than (2 / N) * sum, so that effects of a dyadic response are exact
    std::vector<double> effects;
    for (size_t column = 0; column < 11; ++column) {
        double sum = 0;
        for (size_t i = 0; i < design.size(); ++i)
            sum += design[i][column] * response[i];
        effects.push_back(2 * sum / static_cast<double>(design.size()));
    }
    return effects;
}

double standard_error(const std::vector<double> &effects)
{
    if (effects.size() != 11)
        throw Error("Screening", "the standard error needs 11 column effects, not " + std::to_string(effects.size()));
    double squares = 0;
    for (size_t column = factor_columns; column < 11; ++column)
        squares += effects[column] * effects[column];
    return std::sqrt(squares / 5);
}

std::vector<int> rank_by_magnitude(const std::vector<double> &effects)
{
    std::vector<size_t> order(effects.size());
    std::iota(order.begin(), order.end(), 0);
    std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) {
        return std::fabs(effects[a]) > std::fabs(effects[b]);
    });

    std::vector<int> ranks(effects.size());
    for (size_t place = 0; place < order.size(); ++place)
        ranks[order[place]] = static_cast<int>(place) + 1;
    return ranks;
}

ResponseScreening screen_response(const std::string &name, const std::vector<DesignRow> &design,
                                  const std::vector<double> &response)
{
    ResponseScreening screening;
    screening.response = name;
    screening.effects = column_effects(design, response);
    screening.standard_error = standard_error(screening.effects);

    const std::vector<double> factors(screening.effects.begin(), screening.effects.begin() + factor_columns);
    screening.ranks = rank_by_magnitude(factors);
    const double limit = t_975_5 * screening.standard_error;
    for (double effect : factors)
        screening.kept.push_back(std::fabs(effect) > limit);
    return screening;
}

std::vector<std::string> kept_factors(const std::vector<ResponseScreening> &responses, Variant variant)
{
    for (const auto &screening : responses)
        if (screening.kept.size() != factor_columns)
            throw Error("Screening", "response " + screening.response + " is not screened on " +
                                         std::to_string(factor_columns) + " factor columns");

    std::vector<FactorColumn> factors = factor_table(variant);
    std::stable_sort(factors.begin(), factors.end(), [](const FactorColumn &a, const FactorColumn &b) {
        return a.column < b.column;
    });

    std::vector<std::string> kept;
    for (const FactorColumn &factor : factors)
        for (const auto &screening : responses)
            if (screening.kept[factor.column - 1]) {
                kept.push_back(factor.name);
                break;
            }
    return kept;
}

OneAtATime check_one_at_a_time(double effect, double difference, double standard_error)
{
    if (!std::isfinite(effect) || !std::isfinite(difference) || !std::isfinite(standard_error))
        throw Error("Screening", "a one-at-a-time check needs finite values");

    // signs and sizes are compared only where both stand out of the noise of the dummy columns,
    // and a kept effect must show in the direct pair
    OneAtATime check;
    std::ostringstream reason;
    const bool effect_clear = std::fabs(effect) > standard_error;
    const bool difference_clear = std::fabs(difference) > standard_error;
    const bool kept = std::fabs(effect) > t_975_5 * standard_error;
    const bool same_sign = (effect > 0 && difference > 0) || (effect < 0 && difference < 0);
    if (effect_clear && difference_clear && !same_sign) {
        reason << "effect " << effect << " and direct difference " << difference << " disagree in sign";
        check.passed = false;
    } else if (effect_clear && difference_clear) {
        const double ratio = difference / effect;
        if (ratio < 0.5 || ratio > 2) {
            reason << "direct difference " << difference << " is " << ratio << " times the effect " << effect
                   << ", outside 0.5 to 2";
            check.passed = false;
        }
    } else if (kept) {
        reason << "kept effect " << effect << " has a direct difference of " << difference
               << ", within the standard error " << standard_error;
        check.passed = false;
    }
    check.reason = reason.str();
    return check;
}

}  // namespace amtis
