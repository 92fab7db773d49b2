`timescale 1ps / 1ps

// 2:1 serialiser from the word clock to hclk, which rises with wclk at twice its rate. The word is
// taken on the hclk edge in the middle of the word clock, half a word clock away from any change of
// the word, and leaves as bits 31:0 on the next wclk-aligned hclk edge and bits 63:32 on the one
// after. The middle edge is found from a toggle on wclk, sampled on the falling edge of hclk.
module ser2 (
    input  logic        wclk,
    input  logic        hclk,
    input  logic        rst_n,
    input  logic [63:0] word,
    output logic [31:0] d
);

  logic        word_toggle;
  logic        toggle_sample;
  logic        toggle_seen;
  logic        mid_word;
  logic [63:0] held;

  // Word clock marker
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) word_toggle <= 1'b0;
    else word_toggle <= ~word_toggle;
  end

  // The falling edge of hclk comes a quarter of a word clock after the toggle moves, so the
  // sample sees neither clock edge.
  always_ff @(negedge hclk or negedge rst_n) begin
    if (!rst_n) toggle_sample <= 1'b0;
    else toggle_sample <= word_toggle;
  end

  assign mid_word = toggle_sample ^ toggle_seen;

  // Handoff and output
  // toggle_seen resets high, so the first hclk edge after reset takes a word. That edge is a middle
  // one only when reset is released in the first half of a word clock, which the front does, and
  // the first word then leaves one word clock after reset instead of two.
  always_ff @(posedge hclk or negedge rst_n) begin
    if (!rst_n) begin
      toggle_seen <= 1'b1;
      held        <= '0;
      d           <= '0;
    end else begin
      toggle_seen <= toggle_sample;
      if (mid_word) begin
        held <= word;
        d    <= held[63:32];
      end else begin
        d <= held[31:0];
      end
    end
  end

endmodule
