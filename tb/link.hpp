#pragma once

#include <array>
#include <cstdint>
#include <functional>
#include <memory>
#include <optional>
#include <vector>

#include "babrx/model/lane.hpp"
#include "babrx/model/params.hpp"

class Vbabrx_logic;
class VerilatedContext;

namespace babrx::logic {

constexpr int lane_count = 16;

// The Verilated babrx_logic closed around one LaneModel a lane. A lane without a model gets a
// data word of zeros.
class Link {
public:
    Link(const model::Params& params, const std::array<std::optional<model::LaneSetup>, lane_count>& lanes);
    ~Link();
    Link(const Link&) = delete;
    Link& operator=(const Link&) = delete;

    // Each call runs whole clk_core cycles, so the bus always sees the rising edge of clk_core.
    void core_cycles(long count);
    void reset(long core_cycles_held);
    void set_reset(bool asserted);
    void write(std::uint8_t address, std::uint32_t value);
    std::uint32_t read(std::uint8_t address);

    double time_ns() const;
    std::uint16_t done() const;
    std::uint16_t failed() const;
    model::LaneControl control(int lane) const;
    int delay_code() const;
    int skew_code() const;

    // A lane without a setup gets no model.
    void set_lane(int lane, const std::optional<model::LaneSetup>& setup);

    // Called after every clk_core cycle.
    void on_core_cycle(std::function<void(const Link&)> observer) { observer_ = std::move(observer); }

private:
    void word_cycle();

    model::Params params_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vbabrx_logic> top_;
    std::array<std::optional<model::LaneModel>, lane_count> models_;
    long words_ = 0;
    std::function<void(const Link&)> observer_;
};

}  // namespace babrx::logic
