#include "link.hpp"

#include <stdexcept>

#include "Vbabrx_logic.h"
#include "registers.hpp"
#include "verilated.h"

namespace babrx::logic {

namespace {

template <std::size_t N>
unsigned field(const VlWide<N>& wide, int lsb, int width)
{
    unsigned value = 0;
    for (int i = 0; i < width; ++i) {
        const int bit = lsb + i;
        value |= ((wide[static_cast<std::size_t>(bit / 32)] >> (bit % 32)) & 1u) << i;
    }
    return value;
}

}  // namespace

const char* state_name(int state)
{
    static const char* const names[] = {"idle", "cal", "preset", "align", "search", "check", "done", "fail"};
    return state >= 0 && state < 8 ? names[state] : "unknown";
}

LaneStatus LaneStatus::decode(std::uint32_t word)
{
    LaneStatus status;
    status.state = static_cast<int>(word & 7u);
    status.locked = (word >> 3) & 1u;
    status.odd_first = (word >> 4) & 1u;
    status.fail_state = static_cast<int>((word >> 5) & 7u);
    status.cal_fail = (word >> 8) & 15u;
    status.search_fail = (word >> 12) & 15u;
    status.timeout = (word >> 16) & 1u;
    status.check_fail = (word >> 17) & 1u;
    return status;
}

Link::Link(const model::Params& params, const std::array<std::optional<model::LaneSetup>, lane_count>& lanes)
    : params_(params), context_(std::make_unique<VerilatedContext>())
{
    top_ = std::make_unique<Vbabrx_logic>(context_.get(), "babrx_logic");
    for (int lane = 0; lane < lane_count; ++lane) set_lane(lane, lanes[static_cast<std::size_t>(lane)]);
    top_->clk_word = 0;
    top_->clk_core = 0;
    top_->rst_n = 0;
    top_->reg_write = 0;
    top_->reg_address = 0;
    top_->reg_write_data = 0;
    for (std::size_t i = 0; i < top_->data.Words; ++i) top_->data[i] = 0;
    top_->eval();
}

Link::~Link() { top_->final(); }

void Link::set_lane(int lane, const std::optional<model::LaneSetup>& setup)
{
    auto& slot = models_[static_cast<std::size_t>(lane)];
    slot.reset();
    if (setup) {
        if (setup->lane != lane) throw std::logic_error("lane setup placed on another lane");
        slot.emplace(params_, *setup);
    }
}

model::LaneControl Link::control(int lane) const
{
    model::LaneControl control;
    control.cal = (top_->cal >> lane) & 1u;
    control.force_even = (top_->force_even >> lane) & 1u;
    control.value_even = (top_->value_even >> lane) & 1u;
    control.force_odd = (top_->force_odd >> lane) & 1u;
    control.value_odd = (top_->value_odd >> lane) & 1u;
    for (int slicer = 0; slicer < 4; ++slicer) {
        const int index = 4 * lane + slicer;
        control.codes.threshold[static_cast<std::size_t>(slicer)] = static_cast<int>(field(top_->threshold, 7 * index, 7));
        control.codes.trim[static_cast<std::size_t>(slicer)] = static_cast<int>(field(top_->trim, 6 * index, 6));
    }
    return control;
}

// The lanes decide the next word under the controls that the rising edge has just set, and the
// next rising edge of clk_word captures it.
void Link::word_cycle()
{
    const int phase = static_cast<int>(words_ % words_per_core_cycle);
    top_->clk_word = 1;
    if (phase == 0) top_->clk_core = 1;
    top_->eval();

    for (int lane = 0; lane < lane_count; ++lane) {
        auto& model = models_[static_cast<std::size_t>(lane)];
        const unsigned word = model ? model->word(control(lane)) : 0u;
        const int bit = 8 * lane;
        auto& slot = top_->data[static_cast<std::size_t>(bit / 32)];
        slot = (slot & ~(0xffu << (bit % 32))) | (word << (bit % 32));
    }

    top_->clk_word = 0;
    if (phase == 2) top_->clk_core = 0;
    top_->eval();
    ++words_;
}

void Link::core_cycles(long count)
{
    for (long cycle = 0; cycle < count; ++cycle) {
        for (int i = 0; i < words_per_core_cycle; ++i) word_cycle();
        if (observer_) observer_(*this);
    }
}

void Link::set_reset(bool asserted)
{
    top_->rst_n = asserted ? 0 : 1;
    top_->eval();
}

void Link::reset(long core_cycles_held)
{
    set_reset(true);
    core_cycles(core_cycles_held);
    set_reset(false);
    core_cycles(3);
}

void Link::write(std::uint8_t address, std::uint32_t value)
{
    top_->reg_address = address;
    top_->reg_write_data = value;
    top_->reg_write = 1;
    core_cycles(1);
    top_->reg_write = 0;
}

std::uint32_t Link::read(std::uint8_t address)
{
    top_->reg_address = address;
    core_cycles(1);
    return top_->reg_read_data;
}

double Link::time_ns() const { return static_cast<double>(words_) * 8.0 * params_.ui_ps * 1e-3; }
std::uint16_t Link::done() const { return top_->lane_done; }
std::uint16_t Link::failed() const { return top_->lane_fail; }
int Link::delay_code() const { return top_->delay_code; }
int Link::skew_code() const { return top_->skew_code; }

}  // namespace babrx::logic
