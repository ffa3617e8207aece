#include "babrx/measure.hpp"
#include "helpers.hpp"

using babrx::Named;
using babrx::WorstBy;

TEST(worst_in_both_orders)
{
    const std::vector<Named> forward{{"even_high", -3.0}, {"even_low", 1.0}, {"odd_high", 2.0}};
    const std::vector<Named> backward{{"odd_high", 2.0}, {"even_low", 1.0}, {"even_high", -3.0}};
    for (const auto* values : {&forward, &backward}) {
        EXPECT(babrx::pick_worst(*values, WorstBy::magnitude).name == "even_high");
        EXPECT(babrx::pick_worst(*values, WorstBy::minimum).name == "even_high");
        EXPECT(babrx::pick_worst(*values, WorstBy::maximum).name == "odd_high");
        EXPECT_NEAR(babrx::pick_worst(*values, WorstBy::magnitude).value, -3.0, 0.0);
    }
}

TEST(worst_in_the_middle_and_ties)
{
    const std::vector<Named> values{{"lane0", 0.5}, {"lane1", 4.0}, {"lane2", -0.2}};
    EXPECT(babrx::pick_worst(values, WorstBy::maximum).name == "lane1");
    EXPECT(babrx::pick_worst(values, WorstBy::minimum).name == "lane2");
    const std::vector<Named> tied{{"first", 2.0}, {"second", -2.0}};
    EXPECT(babrx::pick_worst(tied, WorstBy::magnitude).name == "first");
    const std::vector<Named> equal{{"first", -1.0}, {"second", -1.0}, {"third", 3.0}, {"fourth", 3.0}};
    EXPECT(babrx::pick_worst(equal, WorstBy::minimum).name == "first");
    EXPECT(babrx::pick_worst(equal, WorstBy::maximum).name == "third");
}

TEST(worst_command_line)
{
    Run result = run({"worst", "--by", "abs", "--label", "offset_worst_mv", "eh=1.2", "el=-2.5",
                      "oh=0.4", "ol=2.1"});
    EXPECT(result.code == 0);
    EXPECT(result.out == "offset_worst_mv = -2.5\noffset_worst_mv_name = el\n");

    result = run({"worst", "--by", "min", "a=3m", "b=2m", "c=1m"});
    EXPECT(result.out == "worst = 0.001\nworst_name = c\n");
    result = run({"worst", "--by", "min", "c=1m", "b=2m", "a=3m"});
    EXPECT(result.out == "worst = 0.001\nworst_name = c\n");
    result = run({"worst", "--by", "max", "c=1m", "b=2m", "a=3m"});
    EXPECT(result.out == "worst = 0.003\nworst_name = a\n");

    EXPECT_FAILS_WITH((std::vector<std::string>{"worst", "--by", "abs"}), "no values");
    EXPECT_FAILS_WITH((std::vector<std::string>{"worst", "--by", "abs", "a=1", "b=nan"}), "not a finite number");
    EXPECT_FAILS_WITH((std::vector<std::string>{"worst", "--by", "abs", "a=1", "b"}), "NAME=VALUE");
    EXPECT_FAILS_WITH((std::vector<std::string>{"worst", "--by", "mean", "a=1"}), "abs, min or max");
    EXPECT_FAILS_WITH((std::vector<std::string>{"worst", "a=1"}), "--by is required");
}
