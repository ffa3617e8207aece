#include "babrx/model/pattern.hpp"

#include "babrx/model/error.hpp"

namespace babrx::model {

Prbs::Prbs(int order, int tap, bool emit_seed)
    : order_(order), tap_(tap), seed_left_(emit_seed ? order : 0)
{
    if (order < 2 || order > 63 || tap < 1 || tap >= order) throw Error("bad PRBS polynomial");
    mask_ = (std::uint64_t{1} << order) - 1;
    state_ = mask_;
}

int Prbs::next()
{
    if (seed_left_ > 0) {
        --seed_left_;
        return 1;
    }
    // State bit k - 1 holds a[n - k].
    const int bit = static_cast<int>(((state_ >> (order_ - 1)) ^ (state_ >> (tap_ - 1))) & 1u);
    state_ = ((state_ << 1) | static_cast<std::uint64_t>(bit)) & mask_;
    return bit;
}

Prbs prbs7() { return Prbs(7, 6, true); }
Prbs prbs31() { return Prbs(31, 28, true); }
Prbs aggressor0_prbs9() { return Prbs(9, 5, false); }
Prbs aggressor2_prbs11() { return Prbs(11, 9, false); }

}  // namespace babrx::model
