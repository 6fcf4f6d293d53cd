#include "surrogate/fit.h"

#include <Eigen/Dense>

#include <algorithm>
#include <array>
#include <cmath>
#include <limits>
#include <sstream>

namespace amtis {

namespace {

constexpr double overdrive_origin = 0.6;   // V
constexpr double grid_tolerance = 1e-9;
constexpr double tie_window = 0.05;
constexpr int base_terms = 6;
constexpr int all_terms = 10;
constexpr int extra_count = 4;
constexpr int coordinate_count = 4;
constexpr double infinity = std::numeric_limits<double>::infinity();

const std::array<const char *, 3> transform_words = {"linear", "shifted_log", "log"};
const std::array<const char *, coordinate_count> coordinate_words = {"vdd", "inverse_overdrive", "log_overdrive",
                                                                     "inverse_vdd"};
const std::array<const char *, extra_count> extra_words = {"v^3", "v^2t", "vt^2", "t^3"};

std::string prefix(const std::string &entry) { return entry.empty() ? "" : entry + ": "; }

std::string point_text(double vdd, double temp)
{
    std::ostringstream text;
    text << vdd << " V, " << temp << " C";
    return text.str();
}

bool defined(Coordinate coordinate, double vdd)
{
    if (coordinate == Coordinate::inverse_overdrive || coordinate == Coordinate::log_overdrive)
        return vdd > overdrive_origin;
    if (coordinate == Coordinate::inverse_vdd)
        return vdd > 0;
    return true;
}

double coordinate_value(Coordinate coordinate, double vdd)
{
    switch (coordinate) {
    case Coordinate::vdd:
        return vdd;
    case Coordinate::inverse_overdrive:
        return 1 / (vdd - overdrive_origin);
    case Coordinate::log_overdrive:
        return std::log(vdd - overdrive_origin);
    case Coordinate::inverse_vdd:
        return 1 / vdd;
    }
    return vdd;
}

double scaled(double x, double low, double high) { return (2 * x - low - high) / (high - low); }

// 1, v, t, vt, v^2, t^2, v^3, v^2t, vt^2, t^3
void basis_row(double v, double t, double *row)
{
    row[0] = 1;
    row[1] = v;
    row[2] = t;
    row[3] = v * t;
    row[4] = v * v;
    row[5] = t * t;
    row[6] = v * v * v;
    row[7] = v * v * t;
    row[8] = v * t * t;
    row[9] = t * t * t;
}

std::vector<int> columns(unsigned extras)
{
    std::vector<int> result = {0, 1, 2, 3, 4, 5};
    for (int bit = 0; bit < extra_count; ++bit)
        if (extras & (1u << bit))
            result.push_back(base_terms + bit);
    return result;
}

double forward(Transform transform, double y, double offset)
{
    if (transform == Transform::linear)
        return y;
    if (transform == Transform::shifted_log)
        return std::log(y + offset);
    return std::log(y);
}

double backward(Transform transform, double f, double offset)
{
    if (transform == Transform::linear)
        return f;
    if (transform == Transform::shifted_log)
        return std::exp(f) - offset;
    return std::exp(f);
}

double ratio(double prediction, double y, const Share &share, double vdd)
{
    if (share.times_vdd) {
        prediction *= vdd;
        y *= vdd;
    }
    const double bound = std::max(share.relative * std::fabs(y), share.absolute);
    const double error = std::fabs(prediction - y);
    if (!std::isfinite(error))
        return infinity;
    if (bound <= 0)
        return error == 0 ? 0 : infinity;
    return error / bound;
}

// the grid sorted, with values[i * temps + j] at vdds[i], temps[j]
struct Points {
    std::vector<double> vdds;
    std::vector<double> temps;
    std::vector<double> values;

    size_t size() const { return values.size(); }
    double vdd(size_t k) const { return vdds[k / temps.size()]; }
    double temp(size_t k) const { return temps[k % temps.size()]; }
};

struct Fold {
    std::vector<int> train;
    std::vector<int> held;
};

std::vector<double> sorted_axis(std::vector<double> axis, const char *unit, const std::string &entry)
{
    std::sort(axis.begin(), axis.end());
    for (size_t i = 0; i + 1 < axis.size(); ++i)
        if (axis[i + 1] - axis[i] <= grid_tolerance) {
            std::ostringstream text;
            text << prefix(entry) << "the training grid lists " << axis[i] << " " << unit << " twice";
            throw Error("TrainingPoint", text.str());
        }
    return axis;
}

int grid_index(const std::vector<double> &axis, double x)
{
    for (size_t i = 0; i < axis.size(); ++i)
        if (std::fabs(axis[i] - x) <= grid_tolerance)
            return static_cast<int>(i);
    return -1;
}

Points arrange(const TrainingGrid &grid, const std::vector<Sample> &samples, const std::string &entry)
{
    Points points;
    points.vdds = sorted_axis(grid.vdds, "V", entry);
    points.temps = sorted_axis(grid.temps, "C", entry);

    const size_t count = points.vdds.size() * points.temps.size();
    if (points.vdds.size() < 3 || points.temps.size() < 3 || count < 2 * base_terms) {
        std::ostringstream text;
        text << prefix(entry) << "a " << points.vdds.size() << " by " << points.temps.size()
             << " training grid is too small for " << base_terms << " coefficients";
        throw Error("TooFewPoints", text.str());
    }

    points.values.assign(count, std::numeric_limits<double>::quiet_NaN());
    std::vector<bool> seen(count, false);
    for (const auto &sample : samples) {
        const int i = grid_index(points.vdds, sample.vdd);
        const int j = grid_index(points.temps, sample.temp);
        if (i < 0 || j < 0)
            throw Error("TrainingPoint",
                        prefix(entry) + "the sample at " + point_text(sample.vdd, sample.temp) + " is off the training grid");
        const size_t k = i * points.temps.size() + j;
        if (seen[k])
            throw Error("TrainingPoint",
                        prefix(entry) + "two samples at " + point_text(points.vdds[i], points.temps[j]));
        seen[k] = true;
        points.values[k] = sample.value;
    }

    for (size_t k = 0; k < count; ++k) {
        if (!seen[k])
            throw Error("MissingPoint", prefix(entry) + "no sample at " + point_text(points.vdd(k), points.temp(k)));
        if (!std::isfinite(points.values[k]))
            throw Error("MissingPoint",
                        prefix(entry) + "the sample at " + point_text(points.vdd(k), points.temp(k)) + " is not finite");
    }
    return points;
}

// one fold per inner temperature row and one per inner VDD column
std::vector<Fold> folds(const Points &points)
{
    const size_t rows = points.vdds.size(), cols = points.temps.size();
    std::vector<Fold> result;
    auto add = [&](auto held_out) {
        Fold fold;
        for (size_t k = 0; k < points.size(); ++k)
            (held_out(k / cols, k % cols) ? fold.held : fold.train).push_back(static_cast<int>(k));
        result.push_back(fold);
    };
    for (size_t j = 1; j + 1 < cols; ++j)
        add([j](size_t, size_t col) { return col == j; });
    for (size_t i = 1; i + 1 < rows; ++i)
        add([i](size_t row, size_t) { return row == i; });
    return result;
}

bool coordinate_defined(const Points &points, Coordinate coordinate)
{
    return std::all_of(points.vdds.begin(), points.vdds.end(), [&](double vdd) { return defined(coordinate, vdd); });
}

bool transform_allowed(const Points &points, Transform transform, double offset)
{
    if (transform == Transform::linear)
        return true;
    const double shift = transform == Transform::shifted_log ? offset : 0;
    return std::all_of(points.values.begin(), points.values.end(), [&](double y) { return y + shift > 0; });
}

struct Scaling {
    double v_low = 0, v_high = 0, t_low = 0, t_high = 0;
};

Scaling scaling(const Points &points, Coordinate coordinate)
{
    Scaling result;
    result.v_low = result.v_high = coordinate_value(coordinate, points.vdds.front());
    for (double vdd : points.vdds) {
        const double v = coordinate_value(coordinate, vdd);
        result.v_low = std::min(result.v_low, v);
        result.v_high = std::max(result.v_high, v);
    }
    result.t_low = points.temps.front();
    result.t_high = points.temps.back();
    return result;
}

// every column for every point, in the coordinate's own scaling
Eigen::MatrixXd basis(const Points &points, Coordinate coordinate, const Scaling &scale)
{
    Eigen::MatrixXd full(points.size(), all_terms);
    double row[all_terms];
    for (size_t k = 0; k < points.size(); ++k) {
        const double v = scaled(coordinate_value(coordinate, points.vdd(k)), scale.v_low, scale.v_high);
        const double t = scaled(points.temp(k), scale.t_low, scale.t_high);
        basis_row(v, t, row);
        for (int c = 0; c < all_terms; ++c)
            full(k, c) = row[c];
    }
    return full;
}

// at most ten columns, so the factorisation's own work vectors stay off the heap
using Design = Eigen::Matrix<double, Eigen::Dynamic, Eigen::Dynamic, Eigen::ColMajor, Eigen::Dynamic, all_terms>;

// f(y) under each transform, one column each
Eigen::MatrixXd transformed(const std::vector<double> &values, const std::vector<Transform> &transforms, double offset)
{
    Eigen::MatrixXd targets(values.size(), transforms.size());
    for (size_t k = 0; k < values.size(); ++k)
        for (size_t m = 0; m < transforms.size(); ++m)
            targets(k, m) = forward(transforms[m], values[k], offset);
    return targets;
}

// scores of one coordinate and set of extras under each transform; the transforms share one design matrix,
// so each fold is factorised once
std::vector<double> fold_scores(const Eigen::MatrixXd &full, const std::vector<Fold> &all_folds,
                                const Points &points, const Eigen::MatrixXd &targets, unsigned extras,
                                const std::vector<Transform> &transforms, double offset, const Share &share)
{
    const std::vector<int> cols = columns(extras);
    const size_t terms = cols.size();
    for (const auto &fold : all_folds)
        if (fold.train.size() < 2 * terms)
            return std::vector<double>(transforms.size(), infinity);

    std::vector<double> scores(transforms.size(), 0.0);
    Eigen::ColPivHouseholderQR<Design> qr;
    Design design;
    Eigen::MatrixXd rhs, solution;
    for (const auto &fold : all_folds) {
        design.resize(fold.train.size(), terms);
        rhs.resize(fold.train.size(), transforms.size());
        for (size_t r = 0; r < fold.train.size(); ++r) {
            const int k = fold.train[r];
            for (size_t c = 0; c < terms; ++c)
                design(r, c) = full(k, cols[c]);
            rhs.row(r) = targets.row(k);
        }
        qr.compute(design);
        solution = qr.solve(rhs);

        for (int k : fold.held)
            for (size_t m = 0; m < transforms.size(); ++m) {
                double f = 0;
                for (size_t c = 0; c < terms; ++c)
                    f += full(k, cols[c]) * solution(c, m);
                scores[m] = std::max(scores[m], ratio(backward(transforms[m], f, offset), points.values[k], share, points.vdd(k)));
            }
    }
    return scores;
}

Surface fit_points(const Points &points, const Form &form, double offset)
{
    const Scaling scale = scaling(points, form.coordinate);
    const Eigen::MatrixXd full = basis(points, form.coordinate, scale);
    const std::vector<int> cols = columns(form.extras);

    Design design(points.size(), cols.size());
    for (size_t k = 0; k < points.size(); ++k)
        for (size_t c = 0; c < cols.size(); ++c)
            design(k, c) = full(k, cols[c]);
    const Eigen::MatrixXd targets = transformed(points.values, {form.transform}, offset);
    const Eigen::VectorXd solution = design.colPivHouseholderQr().solve(targets);

    Surface surface;
    surface.form = form;
    surface.offset = form.transform == Transform::shifted_log ? offset : 0;
    surface.v_low = scale.v_low;
    surface.v_high = scale.v_high;
    surface.t_low = scale.t_low;
    surface.t_high = scale.t_high;
    surface.coefficients.assign(solution.data(), solution.data() + solution.size());
    return surface;
}

void check_form(const Points &points, const Form &form, double offset, const std::string &entry)
{
    if (points.size() < 2 * static_cast<size_t>(form.terms()))
        throw Error("TooFewPoints", prefix(entry) + std::to_string(points.size()) + " points are too few for " +
                                        std::to_string(form.terms()) + " coefficients");
    if (!coordinate_defined(points, form.coordinate))
        throw Error("TrainingPoint", prefix(entry) + "the grid has a VDD where " +
                                         coordinate_words[static_cast<int>(form.coordinate)] + " is not defined");
    if (!transform_allowed(points, form.transform, offset))
        throw Error("NonPositive", prefix(entry) + "a value at or below zero under " +
                                       transform_words[static_cast<int>(form.transform)]);
}

// json reading

const nlohmann::json &field(const nlohmann::json &json, const char *key)
{
    if (!json.is_object() || !json.contains(key))
        throw Error("Model", std::string("surface has no ") + key);
    return json.at(key);
}

double number(const nlohmann::json &json, const char *key)
{
    const auto &value = field(json, key);
    if (!value.is_number() || !std::isfinite(value.get<double>()))
        throw Error("Model", std::string("surface ") + key + " is not a finite number");
    return value.get<double>();
}

template <size_t N>
int word_index(const std::array<const char *, N> &words, const nlohmann::json &value, const char *what)
{
    if (value.is_string())
        for (size_t i = 0; i < N; ++i)
            if (value.get<std::string>() == words[i])
                return static_cast<int>(i);
    throw Error("Model", std::string("surface has an unknown ") + what + " " + value.dump());
}

}  // namespace

int Form::terms() const
{
    int count = base_terms;
    for (int bit = 0; bit < extra_count; ++bit)
        if (extras & (1u << bit))
            ++count;
    return count;
}

std::string Form::text() const
{
    std::string text = std::string(transform_words[static_cast<int>(transform)]) + " " +
                       coordinate_words[static_cast<int>(coordinate)];
    for (int bit = 0; bit < extra_count; ++bit)
        if (extras & (1u << bit))
            text += std::string(" ") + extra_words[bit];
    return text;
}

double Surface::predict(double vdd, double temp) const
{
    const std::vector<int> cols = columns(form.extras);
    if (coefficients.size() != cols.size())
        throw Error("Model", "surface " + form.text() + " holds " + std::to_string(coefficients.size()) +
                                 " coefficients");
    double row[all_terms];
    basis_row(scaled(coordinate_value(form.coordinate, vdd), v_low, v_high), scaled(temp, t_low, t_high), row);
    double f = 0;
    for (size_t c = 0; c < cols.size(); ++c)
        f += coefficients[c] * row[cols[c]];
    return backward(form.transform, f, offset);
}

std::vector<Form> form_family(FigureKind kind)
{
    const std::vector<Transform> transforms = kind == FigureKind::delay
                                                  ? std::vector<Transform>{Transform::linear, Transform::shifted_log}
                                                  : std::vector<Transform>{Transform::log};
    std::vector<Form> family;
    for (Transform transform : transforms)
        for (int coordinate = 0; coordinate < coordinate_count; ++coordinate)
            for (unsigned extras = 0; extras < (1u << extra_count); ++extras)
                family.push_back({transform, static_cast<Coordinate>(coordinate), extras});
    return family;
}

size_t pick_form(const std::vector<Form> &forms, const std::vector<double> &scores)
{
    if (forms.size() != scores.size())
        throw Error("Model", "forms and scores differ in number");
    const double best = scores.empty() ? infinity : *std::min_element(scores.begin(), scores.end());
    if (!std::isfinite(best))
        throw Error("TooFewPoints", "no form is admissible");

    size_t pick = forms.size();
    for (size_t i = 0; i < forms.size(); ++i) {
        if (!(scores[i] - best <= tie_window))
            continue;
        if (pick == forms.size() || forms[i].terms() < forms[pick].terms() ||
            (forms[i].terms() == forms[pick].terms() && scores[i] < scores[pick]))
            pick = i;
    }
    return pick;
}

Surface fit_form(const TrainingGrid &grid, const std::vector<Sample> &samples, const Form &form, double offset)
{
    const Points points = arrange(grid, samples, "");
    check_form(points, form, offset, "");
    return fit_points(points, form, offset);
}

double form_score(const TrainingGrid &grid, const std::vector<Sample> &samples, const Form &form, double offset,
                  const Share &share)
{
    const Points points = arrange(grid, samples, "");
    if (!coordinate_defined(points, form.coordinate) || !transform_allowed(points, form.transform, offset))
        return infinity;
    const Eigen::MatrixXd full = basis(points, form.coordinate, scaling(points, form.coordinate));
    const std::vector<Transform> transforms = {form.transform};
    return fold_scores(full, folds(points), points, transformed(points.values, transforms, offset), form.extras,
                       transforms, offset, share)[0];
}

Surface fit_entry(const TrainingGrid &grid, const std::vector<Sample> &samples, FigureKind kind, double offset,
                  const Share &share, const std::string &entry)
{
    const Points points = arrange(grid, samples, entry);

    std::vector<Transform> transforms;
    if (kind == FigureKind::positive) {
        for (size_t k = 0; k < points.size(); ++k)
            if (!(points.values[k] > 0)) {
                std::ostringstream text;
                text << entry << ": " << points.values[k] << " at " << point_text(points.vdd(k), points.temp(k))
                     << " is not positive, so it has no logarithm";
                throw Error("NonPositive", text.str());
            }
        transforms.push_back(Transform::log);
    } else {
        transforms.push_back(Transform::linear);
        if (transform_allowed(points, Transform::shifted_log, offset))
            transforms.push_back(Transform::shifted_log);
    }

    // scores by transform, coordinate and extras
    const std::vector<Fold> entry_folds = folds(points);
    const Eigen::MatrixXd targets = transformed(points.values, transforms, offset);
    double by_form[3][coordinate_count][1u << extra_count];
    std::fill(&by_form[0][0][0], &by_form[0][0][0] + sizeof(by_form) / sizeof(double), infinity);
    for (int coordinate = 0; coordinate < coordinate_count; ++coordinate) {
        const auto chosen = static_cast<Coordinate>(coordinate);
        if (!coordinate_defined(points, chosen))
            continue;
        const Eigen::MatrixXd full = basis(points, chosen, scaling(points, chosen));
        for (unsigned extras = 0; extras < (1u << extra_count); ++extras) {
            const std::vector<double> scores =
                fold_scores(full, entry_folds, points, targets, extras, transforms, offset, share);
            for (size_t m = 0; m < transforms.size(); ++m)
                by_form[static_cast<int>(transforms[m])][coordinate][extras] = scores[m];
        }
    }

    const std::vector<Form> family = form_family(kind);
    std::vector<double> scores;
    for (const auto &form : family)
        scores.push_back(by_form[static_cast<int>(form.transform)][static_cast<int>(form.coordinate)][form.extras]);
    if (std::none_of(scores.begin(), scores.end(), [](double score) { return std::isfinite(score); }))
        throw Error("TooFewPoints", entry + ": no form is admissible on a " + std::to_string(points.vdds.size()) +
                                        " by " + std::to_string(points.temps.size()) + " grid");

    const size_t pick = pick_form(family, scores);
    Surface surface = fit_points(points, family[pick], offset);
    surface.score = scores[pick];
    surface.direct = *std::min_element(scores.begin(), scores.end()) > 1;
    return surface;
}

nlohmann::json to_json(const Surface &surface)
{
    nlohmann::json extras = nlohmann::json::array();
    for (int bit = 0; bit < extra_count; ++bit)
        if (surface.form.extras & (1u << bit))
            extras.push_back(extra_words[bit]);
    return {{"transform", transform_words[static_cast<int>(surface.form.transform)]},
            {"coordinate", coordinate_words[static_cast<int>(surface.form.coordinate)]},
            {"extras", extras},
            {"offset", surface.offset},
            {"scaling", {{"v_low", surface.v_low}, {"v_high", surface.v_high}, {"t_low", surface.t_low},
                         {"t_high", surface.t_high}}},
            {"coefficients", surface.coefficients},
            {"score", surface.score},
            {"direct", surface.direct}};
}

Surface surface_from_json(const nlohmann::json &json)
{
    Surface surface;
    surface.form.transform = static_cast<Transform>(word_index(transform_words, field(json, "transform"), "transform"));
    surface.form.coordinate =
        static_cast<Coordinate>(word_index(coordinate_words, field(json, "coordinate"), "coordinate"));

    const auto &extras = field(json, "extras");
    if (!extras.is_array())
        throw Error("Model", "surface extras is not a list");
    for (const auto &word : extras) {
        const unsigned bit = 1u << word_index(extra_words, word, "extra term");
        if (surface.form.extras & bit)
            throw Error("Model", "surface lists the extra term " + word.dump() + " twice");
        surface.form.extras |= bit;
    }

    surface.offset = number(json, "offset");
    const auto &scale = field(json, "scaling");
    surface.v_low = number(scale, "v_low");
    surface.v_high = number(scale, "v_high");
    surface.t_low = number(scale, "t_low");
    surface.t_high = number(scale, "t_high");
    if (surface.v_low == surface.v_high || surface.t_low == surface.t_high)
        throw Error("Model", "surface scaling has an empty range");

    const auto &coefficients = field(json, "coefficients");
    if (!coefficients.is_array() || coefficients.size() != static_cast<size_t>(surface.form.terms()))
        throw Error("Model", "surface " + surface.form.text() + " needs " + std::to_string(surface.form.terms()) +
                                 " coefficients");
    for (const auto &value : coefficients) {
        if (!value.is_number() || !std::isfinite(value.get<double>()))
            throw Error("Model", "surface coefficient " + value.dump() + " is not a finite number");
        surface.coefficients.push_back(value.get<double>());
    }

    surface.score = number(json, "score");
    const auto &direct = field(json, "direct");
    if (!direct.is_boolean())
        throw Error("Model", "surface direct is not true or false");
    surface.direct = direct.get<bool>();
    return surface;
}

}  // namespace amtis
