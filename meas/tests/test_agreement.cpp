#include <fstream>

#include "babrx/measure.hpp"
#include "helpers.hpp"

namespace {

const std::vector<std::string> slicers{"eh", "el", "oh", "ol"};

// Bit 44 holds the least transistor margin (30 mV, model 36), bit 43 the least model margin (25 mV,
// transistors 40) and bit 46 the largest difference (model 20 mV low).
std::vector<babrx::DecisionMargin> measured()
{
    return {{40, "eh", 60}, {41, "oh", 55}, {42, "el", 50}, {43, "oh", 40},
            {44, "el", 30}, {45, "ol", 45}, {46, "eh", 70}, {47, "ol", 65}};
}

std::vector<babrx::DecisionMargin> modelled()
{
    return {{40, "eh", 58}, {41, "oh", 57}, {42, "el", 49}, {43, "oh", 25},
            {44, "el", 36}, {45, "ol", 46}, {46, "eh", 50}, {47, "ol", 66}};
}

void set_margin(std::vector<babrx::DecisionMargin>& decisions, long bit, double margin_mv)
{
    for (babrx::DecisionMargin& decision : decisions)
        if (decision.bit == bit) decision.margin_mv = margin_mv;
}

std::vector<babrx::DecisionMargin> without(std::vector<babrx::DecisionMargin> decisions, long bit)
{
    for (auto it = decisions.begin(); it != decisions.end(); ++it)
        if (it->bit == bit) {
            decisions.erase(it);
            break;
        }
    return decisions;
}

std::string decision_file(const std::string& name, const std::string& text)
{
    const std::string path = check::scratch_file(name);
    std::ofstream(path) << text;
    return path;
}

}  // namespace

TEST(agreement_known_answer)
{
    const babrx::Agreement a = babrx::compare_decisions(measured(), modelled(), slicers, 8);
    EXPECT(a.pairs == 8);
    EXPECT(a.reference_least.bit == 44 && a.reference_least.slicer == 1);
    EXPECT_NEAR(a.reference_least.reference_mv, 30.0, 1e-12);
    EXPECT_NEAR(a.reference_least.model_mv, 36.0, 1e-12);
    EXPECT(a.model_least.bit == 43 && a.model_least.slicer == 2);
    EXPECT_NEAR(a.model_least.model_mv, 25.0, 1e-12);
    EXPECT_NEAR(a.model_least.reference_mv, 40.0, 1e-12);
    EXPECT_NEAR(a.error_at_reference_pct, 20.0, 1e-9);
    EXPECT_NEAR(a.error_at_model_pct, 37.5, 1e-9);
    EXPECT(a.largest.bit == 46 && a.largest.slicer == 0);
    EXPECT_NEAR(a.largest.difference_mv(), -20.0, 1e-12);
}

TEST(agreement_picks_in_both_orders)
{
    // the two least decisions traded between bits 43 and 44
    std::vector<babrx::DecisionMargin> reference = measured();
    std::vector<babrx::DecisionMargin> model = modelled();
    set_margin(reference, 43, 30);
    set_margin(reference, 44, 40);
    set_margin(model, 43, 36);
    set_margin(model, 44, 25);
    const babrx::Agreement traded = babrx::compare_decisions(reference, model, slicers, 8);
    EXPECT(traded.reference_least.bit == 43 && traded.reference_least.slicer == 2);
    EXPECT(traded.model_least.bit == 44 && traded.model_least.slicer == 1);
    EXPECT_NEAR(traded.error_at_reference_pct, 20.0, 1e-9);
    EXPECT_NEAR(traded.error_at_model_pct, 37.5, 1e-9);

    // a larger difference before bit 46, then a larger one of the other sign after it
    model = modelled();
    set_margin(model, 40, 38);
    EXPECT(babrx::compare_decisions(measured(), model, slicers, 8).largest.bit == 40);
    model = modelled();
    set_margin(model, 47, 90);
    const babrx::Agreement high = babrx::compare_decisions(measured(), model, slicers, 8);
    EXPECT(high.largest.bit == 47 && high.largest.slicer == 3);
    EXPECT_NEAR(high.largest.difference_mv(), 25.0, 1e-12);

    // reference and model swapped: the errors are taken against the other side
    const babrx::Agreement swapped = babrx::compare_decisions(modelled(), measured(), slicers, 8);
    EXPECT(swapped.reference_least.bit == 43 && swapped.model_least.bit == 44);
    EXPECT_NEAR(swapped.error_at_reference_pct, 60.0, 1e-9);
    EXPECT_NEAR(swapped.error_at_model_pct, 100.0 / 6.0, 1e-9);
}

TEST(agreement_missing_decisions_fail)
{
    EXPECT_THROWS_AS(babrx::compare_decisions(measured(), without(modelled(), 45), slicers, std::nullopt),
                     babrx::MeasError, "the model does not decide bit 45");
    EXPECT_THROWS_AS(babrx::compare_decisions(without(measured(), 45), modelled(), slicers, std::nullopt),
                     babrx::MeasError, "the reference does not decide bit 45");
    EXPECT_THROWS_AS(babrx::compare_decisions(measured(), modelled(), slicers, 9), babrx::MeasError,
                     "8 decisions paired, not 9");

    // model decisions beyond the reference's first and last bits are left out
    std::vector<babrx::DecisionMargin> wider = modelled();
    wider.push_back({39, "ol", 1.0});
    wider.push_back({48, "el", 1.0});
    const babrx::Agreement a = babrx::compare_decisions(measured(), wider, slicers, 8);
    EXPECT_NEAR(a.model_least.model_mv, 25.0, 1e-12);

    // the first and last reference bits count as well
    EXPECT_THROWS_AS(babrx::compare_decisions(measured(), without(modelled(), 40), slicers, std::nullopt),
                     babrx::MeasError, "bit 40");
    EXPECT_THROWS_AS(babrx::compare_decisions(measured(), without(modelled(), 47), slicers, std::nullopt),
                     babrx::MeasError, "bit 47");
}

TEST(agreement_inconsistent_decisions_fail)
{
    std::vector<babrx::DecisionMargin> model = modelled();
    model[2].slicer = "eh";
    EXPECT_THROWS_AS(babrx::compare_decisions(measured(), model, slicers, 8), babrx::MeasError,
                     "decided by el in the reference and by eh in the model");
    model = modelled();
    model[0].slicer = "xh";
    EXPECT_THROWS_AS(babrx::compare_decisions(measured(), model, slicers, 8), babrx::MeasError, "'xh'");
    std::vector<babrx::DecisionMargin> reference = measured();
    reference.push_back({44, "el", 31});
    EXPECT_THROWS_AS(babrx::compare_decisions(reference, modelled(), slicers, std::nullopt), babrx::MeasError,
                     "twice");
    reference = measured();
    set_margin(reference, 44, 0.0);
    EXPECT_THROWS_AS(babrx::compare_decisions(reference, modelled(), slicers, 8), babrx::MeasError,
                     "no relative error");
    EXPECT_THROWS_AS(babrx::compare_decisions({}, modelled(), slicers, std::nullopt), babrx::MeasError,
                     "no decisions");
}

TEST(agreement_command_line)
{
    const std::string even = decision_file("even.dec", "# bit slicer margin_mv\n40 eh 60\n42 el 50\n\n44 el 30\n46 eh 70\n");
    const std::string odd = decision_file("odd.dec", "41 oh 55\n43 oh 40\n45 ol 45\n47 ol 65  # last\n");
    std::string text = "# bit slicer margin_mv\n";
    for (const babrx::DecisionMargin& decision : modelled())
        text += std::to_string(decision.bit) + " " + decision.slicer + " " + babrx::format_number(decision.margin_mv) + "\n";
    const std::string model = decision_file("model.dec", "38 el 5\n39 ol 5\n" + text + "48 el 5\n");
    std::vector<std::string> args{"agreement", "--reference", even, "--reference", odd, "--model", model,
                                  "--slicers", "eh,el,oh,ol", "--pairs", "8"};
    const Run result = run(args);
    if (result.code != 0) check::fail(result.err, __FILE__, __LINE__);
    EXPECT(result.figure("pairs") == 8);
    EXPECT_NEAR(result.figure("reference_margin_mv"), 30.0, 1e-9);
    EXPECT(result.figure("reference_bit") == 44 && result.figure("reference_slicer") == 1);
    EXPECT_NEAR(result.figure("model_margin_mv"), 25.0, 1e-9);
    EXPECT(result.figure("model_bit") == 43 && result.figure("model_slicer") == 2);
    EXPECT_NEAR(result.figure("model_at_reference_mv"), 36.0, 1e-9);
    EXPECT_NEAR(result.figure("reference_at_model_mv"), 40.0, 1e-9);
    EXPECT_NEAR(result.figure("error_at_reference_pct"), 20.0, 1e-4);
    EXPECT_NEAR(result.figure("error_at_model_pct"), 37.5, 1e-4);
    EXPECT_NEAR(result.figure("error_pct"), 37.5, 1e-4);
    EXPECT_NEAR(result.figure("difference_max_mv"), 20.0, 1e-9);
    EXPECT(result.figure("difference_max_bit") == 46 && result.figure("difference_max_slicer") == 0);

    // one half alone leaves gaps between its bits
    EXPECT_FAILS_WITH(std::vector<std::string>({"agreement", "--reference", even, "--model", model,
                                                "--slicers", "eh,el,oh,ol"}),
                      "the reference does not decide bit 41");
    std::vector<std::string> renamed = args;
    renamed[8] = "eh,el,oh";
    EXPECT_FAILS_WITH(renamed, "'ol'");
    renamed[8] = "eh,el,,ol";
    EXPECT_FAILS_WITH(renamed, "empty name");
    std::vector<std::string> lone = args;
    lone.erase(lone.begin() + 1, lone.begin() + 5);
    EXPECT_FAILS_WITH(lone, "--reference is required");
}

TEST(agreement_garbled_or_missing_files_fail)
{
    const std::string odd = decision_file("odd_ok.dec", "41 oh 55\n43 oh 40\n45 ol 45\n47 ol 65\n");
    const std::string model = decision_file("model_ok.dec", "40 eh 58\n41 oh 57\n42 el 49\n43 oh 25\n"
                                                            "44 el 36\n45 ol 46\n46 eh 50\n47 ol 66\n");
    auto args_with = [&](const std::string& even) {
        return std::vector<std::string>{"agreement", "--reference", even, "--reference", odd,
                                        "--model", model, "--slicers", "eh,el,oh,ol"};
    };
    EXPECT_FAILS_WITH(args_with(decision_file("short.dec", "40 eh 60\n42 el\n44 el 30\n46 eh 70\n")),
                      "line 2: not BIT SLICER MARGIN_MV");
    EXPECT_FAILS_WITH(args_with(decision_file("long.dec", "40 eh 60 1\n42 el 50\n44 el 30\n46 eh 70\n")),
                      "line 1: not BIT SLICER MARGIN_MV");
    EXPECT_FAILS_WITH(args_with(decision_file("word.dec", "40 eh 60\n42 el fifty\n44 el 30\n46 eh 70\n")),
                      "'fifty' is not a finite number");
    EXPECT_FAILS_WITH(args_with(decision_file("nan.dec", "40 eh 60\n42 el nan\n44 el 30\n46 eh 70\n")),
                      "is not a finite number");
    EXPECT_FAILS_WITH(args_with(decision_file("negative.dec", "40 eh 60\n-42 el 50\n44 el 30\n46 eh 70\n")),
                      "is not a whole number");
    EXPECT_FAILS_WITH(args_with(decision_file("half.dec", "40 eh 60\n42.5 el 50\n44 el 30\n46 eh 70\n")),
                      "is not a whole number");
    EXPECT_FAILS_WITH(args_with(decision_file("empty.dec", "# bit slicer margin_mv\n\n")), "no decisions");
    EXPECT_FAILS_WITH(args_with(check::scratch_file("absent.dec")), "cannot open");

    std::vector<std::string> args = args_with(decision_file("even_ok.dec", "40 eh 60\n42 el 50\n44 el 30\n46 eh 70\n"));
    args[6] = check::scratch_file("absent_model.dec");
    EXPECT_FAILS_WITH(args, "cannot open");
}

TEST(agreement_input_errors_known_answer)
{
    // model - reference is -2, 2, -1, -15, 6, 1, -20, 1 over bits 40 to 47. With zeros sent at 40,
    // 43, 44 and 47 the gaps are -2.5 on zeros and -4.5 on ones: an offset of 1 and an eye 3.5 low.
    std::vector<int> sent(48, 1);
    for (long bit : {40, 43, 44, 47}) sent[static_cast<std::size_t>(bit)] = 0;
    const babrx::Agreement a = babrx::compare_decisions(measured(), modelled(), slicers, 8);
    const babrx::InputErrors errors = babrx::input_errors(a.paired, sent);
    EXPECT(errors.zeros == 4 && errors.ones == 4);
    EXPECT_NEAR(errors.zeros_gap_mv, -2.5, 1e-12);
    EXPECT_NEAR(errors.ones_gap_mv, -4.5, 1e-12);
    EXPECT_NEAR(errors.offset_mv(), 1.0, 1e-12);
    EXPECT_NEAR(errors.eye_mv(), -3.5, 1e-12);

    // the sent values swapped: the offset changes sign, the eye does not
    for (int& bit : sent) bit = 1 - bit;
    const babrx::InputErrors swapped = babrx::input_errors(a.paired, sent);
    EXPECT_NEAR(swapped.offset_mv(), -1.0, 1e-12);
    EXPECT_NEAR(swapped.eye_mv(), -3.5, 1e-12);

    EXPECT_THROWS_AS(babrx::input_errors(a.paired, std::vector<int>(47, 0)), babrx::MeasError,
                     "bit 47 lies beyond the 47 sent bits");
    EXPECT_THROWS_AS(babrx::input_errors(a.paired, std::vector<int>(48, 1)), babrx::MeasError, "no sent zero");
}

TEST(agreement_input_errors_command_line)
{
    const std::string reference = decision_file("all_reference.dec", "40 eh 60\n41 oh 55\n42 el 50\n43 oh 40\n"
                                                                      "44 el 30\n45 ol 45\n46 eh 70\n47 ol 65\n");
    const std::string model = decision_file("all_model.dec", "40 eh 58\n41 oh 57\n42 el 49\n43 oh 25\n"
                                                             "44 el 36\n45 ol 46\n46 eh 50\n47 ol 66\n");
    std::string bits(48, '1');
    for (int bit : {40, 43, 44, 47}) bits[static_cast<std::size_t>(bit)] = '0';
    const std::string pattern = decision_file("sent.bits", bits + "\n");
    std::vector<std::string> args{"agreement", "--reference", reference, "--model", model,
                                  "--slicers", "eh,el,oh,ol", "--pattern", pattern};
    const Run result = run(args);
    if (result.code != 0) check::fail(result.err, __FILE__, __LINE__);
    EXPECT(result.figure("zeros") == 4 && result.figure("ones") == 4);
    EXPECT_NEAR(result.figure("zeros_gap_mv"), -2.5, 1e-9);
    EXPECT_NEAR(result.figure("ones_gap_mv"), -4.5, 1e-9);
    EXPECT_NEAR(result.figure("offset_error_mv"), 1.0, 1e-9);
    EXPECT_NEAR(result.figure("eye_error_mv"), -3.5, 1e-9);

    args[8] = decision_file("short.bits", bits.substr(0, 40) + "\n");
    EXPECT_FAILS_WITH(args, "lies beyond the 40 sent bits");
    args[8] = decision_file("garbled.bits", bits.substr(0, 20) + "2" + bits.substr(21) + "\n");
    EXPECT_FAILS_WITH(args, "not a bit");
    args[8] = check::scratch_file("absent.bits");
    EXPECT_FAILS_WITH(args, "absent.bits");
}
