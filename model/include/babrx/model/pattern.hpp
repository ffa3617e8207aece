#pragma once

#include <cstdint>

namespace babrx::model {

// Fibonacci shift register a[n] = a[n - order] xor a[n - tap], started from a history of ones.
class Prbs {
public:
    Prbs(int order, int tap, bool emit_seed);
    int next();

private:
    int order_;
    int tap_;
    std::uint64_t state_;
    std::uint64_t mask_;
    int seed_left_;
};

// Victim patterns start with their seed of ones, as babrx-meas does for PRBS7.
Prbs prbs7();   // x^7 + x^6 + 1
Prbs prbs31();  // x^31 + x^28 + 1

// Aggressor patterns as the lane testbench drives them, seed not sent.
Prbs aggressor0_prbs9();   // x^9 + x^5 + 1
Prbs aggressor2_prbs11();  // x^11 + x^9 + 1

}  // namespace babrx::model
