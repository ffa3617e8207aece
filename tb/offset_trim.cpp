#include <cstdio>
#include <exception>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "Voffset_trim_top.h"
#include "verilated.h"

namespace {

constexpr long cycle_limit = 100000;

const char* const usage =
    "usage: babrx-offset-trim even|odd [VOTE ...]\n"
    "Replays offset_cal on the votes so far and prints the trim of the next vote.\n"
    "Each VOTE is the slicer's decisions in order, one character 0 or 1 each, exactly\n"
    "four times the vote cycles that the register block holds after reset.\n";

struct Result {
    unsigned vote_decisions = 0;
    unsigned trim = 0;
    bool done = false;
    bool saturated = false;
};

class Replay {
public:
    explicit Replay(bool odd) : top_(std::make_unique<Voffset_trim_top>())
    {
        top_->half = odd;
        top_->rst_n = 0;
        cycle();
        cycle();
        top_->rst_n = 1;
        cycle();
    }

    ~Replay() { top_->final(); }

    unsigned vote_decisions() const { return 4u * top_->vote_cycles; }

    Result run(const std::vector<std::string>& votes)
    {
        std::string decisions;
        for (const std::string& vote : votes) decisions += vote;

        Result result;
        result.vote_decisions = vote_decisions();
        top_->start = 1;
        cycle();
        top_->start = 0;

        // Four decisions enter each word that the logic counts, on the bits of the slicer's half.
        std::size_t next = 0;
        for (long count = 0; next < decisions.size(); ++count) {
            if (count > cycle_limit) throw std::runtime_error("offset_cal took no decision within the cycle limit");
            if (result.done) throw std::runtime_error("offset_cal finished before the last vote");
            top_->clk = 0;
            top_->eval();
            std::uint32_t word = 0;
            if (top_->voting) {
                for (unsigned i = 0; i < 4; ++i)
                    if (decisions[next + i] == '1') word |= 1u << (2 * i + (top_->half ? 1 : 0));
                next += 4;
            }
            top_->received = word;
            result.done = edge() || result.done;
        }

        result.trim = top_->trim;
        result.saturated = top_->saturated;
        return result;
    }

private:
    bool edge()
    {
        top_->clk = 0;
        top_->eval();
        top_->clk = 1;
        top_->eval();
        return top_->done;
    }

    void cycle()
    {
        edge();
        top_->clk = 0;
        top_->eval();
    }

    std::unique_ptr<Voffset_trim_top> top_;
};

}  // namespace

int main(int argc, char** argv)
{
    try {
        Verilated::commandArgs(1, argv);
        if (argc < 2) throw std::invalid_argument("no half given");
        const std::string half = argv[1];
        if (half != "even" && half != "odd") throw std::invalid_argument("half must be even or odd, not " + half);

        Replay replay(half == "odd");
        const unsigned length = replay.vote_decisions();
        std::vector<std::string> votes(argv + 2, argv + argc);
        for (std::size_t k = 0; k < votes.size(); ++k) {
            if (votes[k].size() != length)
                throw std::invalid_argument("vote " + std::to_string(k) + " has " + std::to_string(votes[k].size()) +
                                            " decisions, not " + std::to_string(length));
            if (votes[k].find_first_not_of("01") != std::string::npos)
                throw std::invalid_argument("vote " + std::to_string(k) + " holds a character other than 0 and 1");
        }

        const Result result = replay.run(votes);
        const int sign = (result.trim & 0x20u) ? 1 : -1;
        const int code = (result.trim & 0x1fu) == 0 ? 0 : sign * static_cast<int>(result.trim & 0x1fu);
        std::printf("vote_decisions = %u\n", result.vote_decisions);
        std::printf("votes = %zu\n", votes.size());
        std::printf("trim = %u\n", result.trim);
        std::printf("trim_code = %d\n", code);
        std::printf("done = %d\n", result.done ? 1 : 0);
        std::printf("saturated = %d\n", result.saturated ? 1 : 0);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "babrx-offset-trim: %s\n%s", error.what(), usage);
        return 2;
    }
}
