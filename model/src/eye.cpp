#include "babrx/model/eye.hpp"

#include <algorithm>
#include <cmath>

#include "babrx/model/error.hpp"

namespace babrx::model {

namespace {

using Distribution = StatisticalEye::Distribution;

double gaussian_tail(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

long to_bins(double mv, double bin) { return std::lround(mv / bin); }

// HALF-PROBABILITY BIT
void add_bit(Distribution& d, long shift, std::vector<double>& scratch)
{
    if (shift == 0) return;
    const std::size_t n = d.p.size();
    const std::size_t move = static_cast<std::size_t>(std::labs(shift));
    scratch.resize(n + move);
    const double* in = d.p.data();
    double* out = scratch.data();
    // out[i] = (in[i] + in[i - move]) / 2 with zeros outside the input, for either sign of shift.
    const std::size_t overlap = n > move ? n - move : 0;
    const std::size_t lead = std::min(move, n);
    for (std::size_t i = 0; i < lead; ++i) out[i] = 0.5 * in[i];
    for (std::size_t i = lead; i < move; ++i) out[i] = 0.0;
    for (std::size_t i = 0; i < overlap; ++i) out[move + i] = 0.5 * (in[move + i] + in[i]);
    for (std::size_t i = std::max(n, move); i < n + move; ++i) out[i] = 0.5 * in[i - move];
    if (shift < 0) d.origin += shift;
    d.p.swap(scratch);
}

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
    if (!(settings_.ber > 1e-30 && settings_.ber < 0.5)) throw Error("error rate out of range");
    if (settings_.jitter_ps < 0.0) throw Error("negative jitter");

    // JITTER OFFSETS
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
        // Lumping each cell at its centre widens the spread by step^2 / 12, so the offsets are pulled
        // in until the variance is exactly the jitter's.
        double variance = 0.0;
        for (const Node& node : nodes_) variance += node.weight * node.offset_ps * node.offset_ps;
        const double scale = settings_.jitter_ps / std::sqrt(variance);
        for (Node& node : nodes_) node.offset_ps *= scale;
    }

    // NOISE TAIL TABLE
    const double sigma_bins = settings_.noise_mv / settings_.bin_mv;
    noise_reach_ = static_cast<long>(std::ceil(14.0 * sigma_bins));
    noise_tail_.resize(static_cast<std::size_t>(2 * noise_reach_ + 1));
    for (long j = -noise_reach_; j <= noise_reach_; ++j)
        noise_tail_[static_cast<std::size_t>(j + noise_reach_)] = gaussian_tail(j / sigma_bins);
}

// The victim's bits form a chain: the edge of bit n depends on bits n - 1 and n. The level is
// carried as two distributions, joint with the value of the last bit taken in (each bit is 0 or 1
// with probability 1/2), and the decided bit and the one before it are held at given values.
std::vector<StatisticalEye::VictimNode> StatisticalEye::victim_part(double t_ps, long bit) const
{
    const double bin = settings_.bin_mv;
    using State = std::array<Distribution, 2>;  // [last bit]

    auto step = [&](const State& state, long n, double t, int held) {
        State next;
        for (int b = 0; b < 2; ++b) {
            next[b].p.clear();
            if (held >= 0 && b != held) continue;
            const double weight = held >= 0 ? 1.0 : 0.5;
            for (int a = 0; a < 2; ++a)
                if (!state[a].p.empty())
                    accumulate(next[b], state[a], to_bins(response_.edge(n, a, b, t), bin), weight);
        }
        return next;
    };

    std::vector<VictimNode> part;
    part.reserve(nodes_.size());
    for (const Node& node : nodes_) {
        const double t = t_ps + node.offset_ps;
        const BitRange range = response_.victim_bits(t);
        if (bit - 1 < range.first || bit > range.last) throw Error("decided bit outside the response");

        // EARLIER BITS
        State earlier;
        earlier[0].p = {0.5};
        earlier[1].p = {0.5};
        earlier[1].origin = to_bins(response_.settled(), bin);
        for (long n = range.first; n < bit - 1; ++n) earlier = step(earlier, n, t, -1);

        // HELD BITS AND LATER BITS
        VictimNode victim;
        for (int previous = 0; previous < 2; ++previous) {
            const State before = step(earlier, bit - 1, t, previous);
            for (int b = 0; b < 2; ++b) {
                State state = step(before, bit, t, b);
                for (long n = bit + 1; n <= range.last; ++n) state = step(state, n, t, -1);
                Distribution& level = victim.by[b][previous];
                level.p.clear();
                for (const Distribution& d : state)
                    if (!d.p.empty()) accumulate(level, d, 0, 1.0);
            }
        }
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
    std::vector<long> shifts;
    Distribution level;
    for (std::size_t j = 0; j < nodes_.size(); ++j) {
        const double t = t_ps + nodes_[j].offset_ps;
        shifts.clear();
        if (settings_.aggressors) {
            const BitRange span = response_.aggressor_bits(t, phase_ps);
            for (long m = span.first; m <= span.last; ++m) {
                shifts.push_back(to_bins(response_.aggressor(0, m, t, phase_ps), bin));
                shifts.push_back(to_bins(response_.aggressor(2, m, t, phase_ps), bin));
            }
        }
        for (int b = 0; b < 2; ++b)
            for (int p = 0; p < 2; ++p) {
                level = victim[j].by[b][p];
                for (long shift : shifts) add_bit(level, shift, scratch);
                accumulate(result.by[b][p], level, 0, nodes_[j].weight);
            }
    }
    return result;
}

// Upper tails sum from the top and lower tails from the bottom, so a tail of 1e-15 is not lost
// against the bulk of the distribution.
StatisticalEye::Tail::Tail(const Distribution& d, bool upper_side) : origin(d.origin), p(&d.p), upper(upper_side)
{
    beyond.assign(d.p.size() + 1, 0.0);
    if (upper)
        for (std::size_t i = d.p.size(); i-- > 0;) beyond[i] = beyond[i + 1] + d.p[i];
    else
        for (std::size_t i = 0; i < d.p.size(); ++i) beyond[i + 1] = beyond[i] + d.p[i];
}

double StatisticalEye::tail_at(const Tail& tail, long x) const
{
    const long n = static_cast<long>(tail.p->size());
    const long reach = noise_reach_;
    const long first = std::max(0L, x - reach - tail.origin);
    const long last = std::min(n - 1, x + reach - tail.origin);
    double sum = 0.0;
    if (tail.upper) {
        sum = tail.beyond[static_cast<std::size_t>(std::clamp(last + 1, 0L, n))];
        for (long i = first; i <= last; ++i)
            sum += (*tail.p)[i] * noise_tail_[static_cast<std::size_t>(x - tail.origin - i + reach)];
    } else {
        sum = tail.beyond[static_cast<std::size_t>(std::clamp(first, 0L, n))];
        for (long i = first; i <= last; ++i)
            sum += (*tail.p)[i] * noise_tail_[static_cast<std::size_t>(tail.origin + i - x + reach)];
    }
    return sum;
}

double StatisticalEye::tail(const Distribution& d, bool upper, double x_bins) const
{
    const Tail cumulative(d, upper);
    const double floor = std::floor(x_bins);
    return interpolate_log(tail_at(cumulative, static_cast<long>(floor)),
                           tail_at(cumulative, static_cast<long>(floor) + 1), x_bins - floor);
}

double StatisticalEye::quantile(const Distribution& d, bool upper) const
{
    const Tail cumulative(d, upper);
    const double target = settings_.ber;
    long low = d.origin - noise_reach_ - 1;
    long high = d.origin + static_cast<long>(d.p.size()) + noise_reach_;
    double at_low = tail_at(cumulative, low);
    double at_high = tail_at(cumulative, high);
    while (high - low > 1) {
        const long mid = low + (high - low) / 2;
        const double value = tail_at(cumulative, mid);
        if ((value >= target) == upper) {
            low = mid;
            at_low = value;
        } else {
            high = mid;
            at_high = value;
        }
    }
    const double f = at_low > 0.0 && at_high > 0.0
                         ? (std::log(target) - std::log(at_low)) / (std::log(at_high) - std::log(at_low))
                         : (target - at_low) / (at_high - at_low);
    return static_cast<double>(low) + f;
}

EyePoint StatisticalEye::contours(const Mixture& mixture, long bit) const
{
    const double bin = settings_.bin_mv;
    const double base = response_.base();
    EyePoint eye;
    eye.bit = bit;
    for (int p = 0; p < 2; ++p) {
        eye.dfe[p].one_mv = base + bin * quantile(mixture.by[1][p], false);
        eye.dfe[p].zero_mv = base + bin * quantile(mixture.by[0][p], true);
    }
    std::array<Distribution, 2> either;
    for (int b = 0; b < 2; ++b) {
        either[b].p.clear();
        accumulate(either[b], mixture.by[b][0], 0, 0.5);
        accumulate(either[b], mixture.by[b][1], 0, 0.5);
    }
    eye.dfe_off.one_mv = base + bin * quantile(either[1], false);
    eye.dfe_off.zero_mv = base + bin * quantile(either[0], true);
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
    return worst_phases(t_ps, {objective}, coarse_points, tolerance_ps).front();
}

std::vector<WorstPhase> StatisticalEye::worst_phases(double t_ps, const std::vector<Objective>& objectives,
                                                     int coarse_points, double tolerance_ps) const
{
    const long bit = response_.decided_bit(t_ps);
    const std::vector<VictimNode> victim = victim_part(t_ps, bit);
    const double ui = params_.ui_ps;
    auto height = [](const EyePoint& eye, Objective objective) {
        return objective == Objective::dfe_on ? eye.height() : eye.height_dfe_off();
    };
    auto evaluate = [&](double phase) { return contours(mixture(victim, t_ps, phase), bit); };

    std::vector<WorstPhase> worst(objectives.size());
    if (!settings_.aggressors) {
        const EyePoint eye = evaluate(0.0);
        for (WorstPhase& entry : worst) entry = {eye, 0.0};
        return worst;
    }

    // COARSE GRID
    const double spacing = ui / coarse_points;
    for (int i = 0; i < coarse_points; ++i) {
        const double phase = i * spacing;
        const EyePoint eye = evaluate(phase);
        for (std::size_t k = 0; k < objectives.size(); ++k)
            if (i == 0 || height(eye, objectives[k]) < height(worst[k].eye, objectives[k])) worst[k] = {eye, phase};
    }

    // GOLDEN SECTION
    const double ratio = 0.5 * (std::sqrt(5.0) - 1.0);
    for (std::size_t k = 0; k < objectives.size(); ++k) {
        WorstPhase& best = worst[k];
        auto value = [&](double phase) {
            const EyePoint eye = evaluate(phase);
            const double h = height(eye, objectives[k]);
            if (h < height(best.eye, objectives[k])) best = {eye, phase};
            return h;
        };
        double a = best.phase_ps - spacing;
        double b = best.phase_ps + spacing;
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
        best.phase_ps = std::fmod(std::fmod(best.phase_ps, ui) + ui, ui);
    }
    return worst;
}

double StatisticalEye::error_rate(double t_ps, double phase_ps, long bit,
                                  const std::array<double, 2>& threshold_mv) const
{
    const Mixture mix = mixture(victim_part(t_ps, bit), t_ps, phase_ps);
    double rate = 0.0;
    for (int p = 0; p < 2; ++p) {
        const double x = (threshold_mv[p] - response_.base()) / settings_.bin_mv;
        rate += 0.25 * (tail(mix.by[1][p], false, x) + tail(mix.by[0][p], true, x));
    }
    return rate;
}

}  // namespace babrx::model
