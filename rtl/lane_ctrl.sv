`timescale 1ps / 1ps

// Lane controller on the word clock, first cut. It holds the stored edge code of each rate, selects
// the one for the current rate, and makes a 64-bit PRBS7 word every word clock. At 5 Gb/s each word
// carries 32 new bits, each sent twice. The sequencer, duty loop and idle machine are not built yet,
// so outside the bench start state the lane stays parked with tails, clocks and data off.
module lane_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        rate,
    output logic [63:0] word,
    output logic [4:0]  en,
    output logic [6:0]  duty,
    output logic        tail_en,
    output logic        clk_en,
    output logic        ready
);

  // Stored edge codes, en[4:0]
  localparam logic [4:0] EDGE_10G_RESET = 5'b01011;
  localparam logic [4:0] EDGE_5G_RESET = 5'b10001;

  localparam logic RATE_10G = 1'b0;

  logic [4:0] edge_10g;
  logic [4:0] edge_5g;
  logic       running;
  logic [6:0] prbs_state;
  logic [6:0] next_state;
  logic [63:0] next_word;

  // Registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      edge_10g <= EDGE_10G_RESET;
      edge_5g  <= EDGE_5G_RESET;
    end else begin
      edge_10g <= edge_10g;
      edge_5g  <= edge_5g;
    end
  end

  // The start state acts through these gates rather than through reset values, so tails, clocks and
  // the rate's code are on from reset, before the first word clock.
  assign ready   = start | running;
  assign tail_en = ready;
  assign clk_en  = ready;
  assign en      = !ready ? 5'b00000 : (rate == RATE_10G) ? edge_10g : edge_5g;
  assign duty    = 7'd0;

  // PRBS7, x^7 + x^6 + 1, bit 0 of the word first
  function automatic logic [70:0] prbs_word(input logic [6:0] seed, input logic doubled);
    logic [6:0]  state;
    logic [63:0] bits;
    logic        value;

    state = seed;
    bits  = '0;
    for (int i = 0; i < 64; i++) begin
      if (!doubled || i % 2 == 0) begin
        value = state[6] ^ state[5];
        state = {state[5:0], value};
      end
      bits[i] = value;
    end
    return {state, bits};
  endfunction

  assign {next_state, next_word} = prbs_word(prbs_state, rate != RATE_10G);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running    <= 1'b0;
      prbs_state <= 7'h7f;
      word       <= '0;
    end else if (ready) begin
      running    <= 1'b1;
      prbs_state <= next_state;
      word       <= next_word;
    end
  end

endmodule
