// Widens the demux word from 8 bits at clk_word to 32 bits at clk_core.
//
// The four demux words of a core word are gathered on clk_word and held in word_hold from the
// clk_word edge before each clk_core edge, so clk_core samples a word that changed 500 ps before
// it and changes again 1,500 ps after it. clk_core may then lag its clk_word edge by anything
// within the window of the toggle's sampling below, not only the few tens of ps that sampling the
// history directly would allow. The halves are interleaved after the core word register, on
// clk_core, so that odd_first never crosses into the clk_word domain.
module gearbox (
    input  logic        clk_word,
    input  logic        clk_core,
    input  logic        rst_n,      // on clk_core
    input  logic [7:0]  data,       // {qe3..qe0, qo3..qo0}
    input  logic        odd_first,  // the odd half holds the earlier bit of each pair
    output logic [31:0] word        // bit 0 is the earliest
);
    logic [7:0]  captured;
    logic [23:0] history;        // the three demux words before the newest
    logic [31:0] next_history;
    logic [31:0] word_hold;
    logic [31:0] demux_words;    // four demux words, the earliest in bits 7:0
    logic        core_toggle;
    logic        toggle_new, toggle_last;
    logic        load;

    always_ff @(posedge clk_word) captured <= data;

    assign next_history = {captured, history};

    always_ff @(posedge clk_word) history <= next_history[31:8];

    // PHASE OF clk_core IN THE clk_word DOMAIN
    // core_toggle changes just after each clk_core edge. The clk_word edge that clk_core divides
    // still takes its old value and the next edge its new one, for any lag of clk_core from about
    // minus the flip-flop's delay to a clk_word period less it, so the count below is the same
    // over that window. One edge later, load is set for the one clk_word edge that comes before
    // the next clk_core edge.
    always_ff @(posedge clk_core or negedge rst_n)
        if (!rst_n) core_toggle <= 1'b0;
        else        core_toggle <= !core_toggle;

    always_ff @(posedge clk_word) begin
        toggle_new  <= core_toggle;
        toggle_last <= toggle_new;
        load        <= toggle_new != toggle_last;
    end

    // CORE WORD
    // Loaded with the history that the same edge completes, so the core word holds the four demux
    // words completed by the clk_word edge before each clk_core edge, as sampling the history
    // directly would.
    always_ff @(posedge clk_word)
        if (load) word_hold <= next_history;

    always_ff @(posedge clk_core) demux_words <= word_hold;

    // INTERLEAVE THE HALVES
    always_comb
        for (int byte_index = 0; byte_index < 4; byte_index++)
            for (int i = 0; i < 4; i++) begin
                word[8*byte_index + 2*i]     = odd_first ? demux_words[8*byte_index + i]
                                                         : demux_words[8*byte_index + 4 + i];
                word[8*byte_index + 2*i + 1] = odd_first ? demux_words[8*byte_index + 4 + i]
                                                         : demux_words[8*byte_index + i];
            end
endmodule
