#include "babrx/model/eye.hpp"

#include <algorithm>
#include <cmath>

#include "babrx/model/error.hpp"

namespace babrx::model {

namespace {

using Distribution = StatisticalEye::Distribution;

double gaussian_tail(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

long to_bins(double mv, double bin) { return std::lround(mv / bin); }

// A bit that adds the shift with probability one half.
void add_bit(Distribution& d, long shift, std::vector<double>& scratch)
{
    if (shift == 0) return;
    const std::size_t n = d.p.size();
    const std::size_t move = static_cast<std::size_t>(std::labs(shift));
    scratch.assign(n + move, 0.0);
    const std::size_t stay = shift > 0 ? 0 : move;
    const std::size_t go = shift > 0 ? move : 0;
    for (std::size_t i = 0; i < n; ++i) scratch[i + stay] = 0.5 * d.p[i];
    for (std::size_t i = 0; i < n; ++i) scratch[i + go] += 0.5 * d.p[i];
    if (shift < 0) d.origin += shift;
    d.p.swap(scratch);
}

// Adds weight x source moved by shift bins. An empty target takes the source's range.
void accumulate(Distribution& target, const Distribution& source, long shift, double weight)
{
    const long low = source.origin + shift;
    const long high = low + static_cast<long>(source.p.size());
    if (target.p.empty()) {
        target.origin = low;
        target.p.assign(source.p.size(), 0.0);
    }
    const long target_high = target.origin + static_cast<long>(target.p.size());
    if (low < target.origin) {
        target.p.insert(target.p.begin(), static_cast<std::size_t>(target.origin - low), 0.0);
        target.origin = low;
    }
    if (high > target_high) target.p.resize(static_cast<std::size_t>(high - target.origin), 0.0);
    double* out = target.p.data() + (low - target.origin);
    for (std::size_t i = 0; i < source.p.size(); ++i) out[i] += weight * source.p[i];
}

double interpolate_log(double a, double b, double f)
{
    if (a > 0.0 && b > 0.0) return std::exp(std::log(a) + f * (std::log(b) - std::log(a)));
    return a + f * (b - a);
}

}  // namespace

double EyePoint::height() const { return std::min(dfe[0].height(), dfe[1].height()); }

StatisticalEye::StatisticalEye(const Params& params, const EyeSettings& settings)
    : params_(params), settings_(settings), response_(params_)
{
    if (!(settings_.noise_mv > 0.0)) throw Error("the eye needs input noise above 0");
    if (!(settings_.bin_mv > 0.0) || settings_.bin_mv > settings_.noise_mv)
        throw Error("the voltage grid must be finer than the noise");
    if (!(settings_.ber > 1e-20 && settings_.ber < 0.5)) throw Error("error rate out of range");
    if (settings_.jitter_ps < 0.0) throw Error("negative jitter");

    // JITTER OFFSETS
    // Each offset carries the Gaussian mass of its cell, and the outer two carry the whole tails.
    if (settings_.jitter_ps == 0.0) {
        nodes_.push_back({0.0, 1.0});
    } else {
        const double step = settings_.jitter_step;
        const int reach = static_cast<int>(std::ceil(settings_.jitter_span / step));
        for (int j = -reach; j <= reach; ++j) {
            const double upper = j == reach ? 0.0 : gaussian_tail((j + 0.5) * step);
            const double lower = j == -reach ? 1.0 : gaussian_tail((j - 0.5) * step);
            nodes_.push_back({j * step * settings_.jitter_ps, lower - upper});
        }
    }

    // NOISE TAIL TABLE
    const double sigma_bins = settings_.noise_mv / settings_.bin_mv;
    noise_reach_ = static_cast<long>(std::ceil(10.0 * sigma_bins));
    noise_tail_.resize(static_cast<std::size_t>(2 * noise_reach_ + 1));
    for (long j = -noise_reach_; j <= noise_reach_; ++j)
        noise_tail_[static_cast<std::size_t>(j + noise_reach_)] = gaussian_tail(j / sigma_bins);
}

std::vector<StatisticalEye::VictimNode> StatisticalEye::victim_part(double t_ps, long bit) const
{
    const double bin = settings_.bin_mv;
    std::vector<double> scratch;
    std::vector<VictimNode> part;
    part.reserve(nodes_.size());
    for (const Node& node : nodes_) {
        const double t = t_ps + node.offset_ps;
        VictimNode victim{{}, response_.victim(bit, t), response_.victim(bit - 1, t)};
        const BitRange range = response_.victim_bits(t);
        for (long n = range.first; n <= range.last; ++n)
            if (n != bit && n != bit - 1) add_bit(victim.residual, to_bins(response_.victim(n, t), bin), scratch);
        part.push_back(std::move(victim));
    }
    return part;
}

StatisticalEye::Mixture StatisticalEye::mixture(const std::vector<VictimNode>& victim, double t_ps,
                                                double phase_ps) const
{
    const double bin = settings_.bin_mv;
    Mixture result;
    for (auto& by_bit : result.by)
        for (Distribution& d : by_bit) d.p.clear();

    std::vector<double> scratch;
    Distribution level;
    for (std::size_t j = 0; j < nodes_.size(); ++j) {
        const double t = t_ps + nodes_[j].offset_ps;
        level = victim[j].residual;
        if (settings_.aggressors) {
            const BitRange span = response_.aggressor_bits(t, phase_ps);
            for (long m = span.first; m <= span.last; ++m) {
                add_bit(level, to_bins(response_.aggressor(0, m, t, phase_ps), bin), scratch);
                add_bit(level, to_bins(response_.aggressor(2, m, t, phase_ps), bin), scratch);
            }
        }
        for (int b = 0; b < 2; ++b)
            for (int p = 0; p < 2; ++p)
                accumulate(result.by[b][p], level,
                           to_bins(b * victim[j].main_mv + p * victim[j].previous_mv, bin),
                           nodes_[j].weight);
    }
    return result;
}

double StatisticalEye::upper_tail(const Distribution& d, double x_bins) const
{
    auto at = [&](long x) {
        double sum = 0.0;
        for (std::size_t i = 0; i < d.p.size(); ++i) {
            const long j = x - (d.origin + static_cast<long>(i));
            if (j < -noise_reach_) sum += d.p[i];
            else if (j <= noise_reach_) sum += d.p[i] * noise_tail_[static_cast<std::size_t>(j + noise_reach_)];
        }
        return sum;
    };
    const double floor = std::floor(x_bins);
    return interpolate_log(at(static_cast<long>(floor)), at(static_cast<long>(floor) + 1), x_bins - floor);
}

double StatisticalEye::lower_tail(const Distribution& d, double x_bins) const
{
    auto at = [&](long x) {
        double sum = 0.0;
        for (std::size_t i = 0; i < d.p.size(); ++i) {
            const long j = (d.origin + static_cast<long>(i)) - x;
            if (j < -noise_reach_) sum += d.p[i];
            else if (j <= noise_reach_) sum += d.p[i] * noise_tail_[static_cast<std::size_t>(j + noise_reach_)];
        }
        return sum;
    };
    const double floor = std::floor(x_bins);
    return interpolate_log(at(static_cast<long>(floor)), at(static_cast<long>(floor) + 1), x_bins - floor);
}

double StatisticalEye::upper_quantile(const Distribution& d) const
{
    const double target = settings_.ber;
    long low = d.origin - noise_reach_ - 1;
    long high = d.origin + static_cast<long>(d.p.size()) + noise_reach_;
    while (high - low > 1) {
        const long mid = low + (high - low) / 2;
        if (upper_tail(d, static_cast<double>(mid)) >= target) low = mid;
        else high = mid;
    }
    const double a = upper_tail(d, static_cast<double>(low));
    const double b = upper_tail(d, static_cast<double>(high));
    const double f = a > 0.0 && b > 0.0 ? (std::log(a) - std::log(target)) / (std::log(a) - std::log(b))
                                        : (a - target) / (a - b);
    return static_cast<double>(low) + f;
}

double StatisticalEye::lower_quantile(const Distribution& d) const
{
    const double target = settings_.ber;
    long low = d.origin - noise_reach_ - 1;
    long high = d.origin + static_cast<long>(d.p.size()) + noise_reach_;
    while (high - low > 1) {
        const long mid = low + (high - low) / 2;
        if (lower_tail(d, static_cast<double>(mid)) >= target) high = mid;
        else low = mid;
    }
    const double a = lower_tail(d, static_cast<double>(low));
    const double b = lower_tail(d, static_cast<double>(high));
    const double f = a > 0.0 && b > 0.0 ? (std::log(target) - std::log(a)) / (std::log(b) - std::log(a))
                                        : (target - a) / (b - a);
    return static_cast<double>(low) + f;
}

EyePoint StatisticalEye::contours(const Mixture& mixture, long bit) const
{
    const double bin = settings_.bin_mv;
    const double base = response_.base();
    EyePoint eye;
    eye.bit = bit;
    for (int p = 0; p < 2; ++p) {
        eye.dfe[p].one_mv = base + bin * lower_quantile(mixture.by[1][p]);
        eye.dfe[p].zero_mv = base + bin * upper_quantile(mixture.by[0][p]);
    }
    std::array<Distribution, 2> either;
    for (int b = 0; b < 2; ++b) {
        either[b].p.clear();
        accumulate(either[b], mixture.by[b][0], 0, 0.5);
        accumulate(either[b], mixture.by[b][1], 0, 0.5);
    }
    eye.dfe_off.one_mv = base + bin * lower_quantile(either[1]);
    eye.dfe_off.zero_mv = base + bin * upper_quantile(either[0]);
    return eye;
}

EyePoint StatisticalEye::at(double t_ps, double phase_ps) const
{
    return at_bit(t_ps, phase_ps, response_.decided_bit(t_ps));
}

EyePoint StatisticalEye::at_bit(double t_ps, double phase_ps, long bit) const
{
    return contours(mixture(victim_part(t_ps, bit), t_ps, phase_ps), bit);
}

WorstPhase StatisticalEye::worst_phase(double t_ps, Objective objective, int coarse_points,
                                       double tolerance_ps) const
{
    const long bit = response_.decided_bit(t_ps);
    const std::vector<VictimNode> victim = victim_part(t_ps, bit);
    const double ui = params_.ui_ps;

    WorstPhase worst;
    bool have = false;
    auto value = [&](double phase) {
        const EyePoint eye = contours(mixture(victim, t_ps, phase), bit);
        const double height = objective == Objective::dfe_on ? eye.height() : eye.height_dfe_off();
        if (!have || height < (objective == Objective::dfe_on ? worst.eye.height() : worst.eye.height_dfe_off())) {
            worst.eye = eye;
            worst.phase_ps = phase;
            have = true;
        }
        return height;
    };

    // COARSE GRID
    if (!settings_.aggressors) {
        value(0.0);
        return worst;
    }
    const double spacing = ui / coarse_points;
    double best_phase = 0.0;
    double best = 0.0;
    for (int i = 0; i < coarse_points; ++i) {
        const double phase = i * spacing;
        const double height = value(phase);
        if (i == 0 || height < best) {
            best = height;
            best_phase = phase;
        }
    }

    // GOLDEN SECTION
    const double ratio = 0.5 * (std::sqrt(5.0) - 1.0);
    double a = best_phase - spacing;
    double b = best_phase + spacing;
    double c = b - ratio * (b - a);
    double d = a + ratio * (b - a);
    double fc = value(c);
    double fd = value(d);
    while (b - a > tolerance_ps) {
        if (fc < fd) {
            b = d;
            d = c;
            fd = fc;
            c = b - ratio * (b - a);
            fc = value(c);
        } else {
            a = c;
            c = d;
            fc = fd;
            d = a + ratio * (b - a);
            fd = value(d);
        }
    }
    worst.phase_ps = std::fmod(std::fmod(worst.phase_ps, ui) + ui, ui);
    return worst;
}

double StatisticalEye::error_rate(double t_ps, double phase_ps, long bit,
                                  const std::array<double, 2>& threshold_mv) const
{
    const Mixture mix = mixture(victim_part(t_ps, bit), t_ps, phase_ps);
    double rate = 0.0;
    for (int p = 0; p < 2; ++p) {
        const double x = (threshold_mv[p] - response_.base()) / settings_.bin_mv;
        rate += 0.25 * (lower_tail(mix.by[1][p], x) + upper_tail(mix.by[0][p], x));
    }
    return rate;
}

}  // namespace babrx::model
