`timescale 1ps / 1ps

// Top that d_cosim runs in the transistor lane (Icarus only, not synthesised). The lane always starts
// in the bench start state. The plusarg +rate=1 selects 5 Gb/s.
module logic_front (
    input  logic        wclk,
    input  logic        hclk,
    output logic [31:0] d_n,
    output logic [4:0]  en_n,
    output logic [6:0]  duty_n,
    output logic        tail_en_n,
    output logic        clk_en_n
);

  logic        rst_n;
  logic        rate;
  logic [63:0] word;
  logic [31:0] d;
  logic [4:0]  en;
  logic [6:0]  duty;
  logic        tail_en;
  logic        clk_en;

  // Power-on reset
  // The #0 lets every flop reach its event control before reset falls at time zero. Release comes on
  // the first falling edge of hclk after the first rising edge of wclk, a quarter of a word clock
  // away from every rising edge.
  initial begin
    int rate_arg;

    rate = 1'b0;
    if ($value$plusargs("rate=%d", rate_arg)) rate = rate_arg != 0;
    #0 rst_n = 1'b0;
    @(posedge wclk);
    @(negedge hclk);
    rst_n = 1'b1;
  end

  lane_ctrl control (
      .clk    (wclk),
      .rst_n  (rst_n),
      .start  (1'b1),
      .rate   (rate),
      .word   (word),
      .en     (en),
      .duty   (duty),
      .tail_en(tail_en),
      .clk_en (clk_en),
      .ready  ()
  );

  ser2 serialiser (
      .wclk (wclk),
      .hclk (hclk),
      .rst_n(rst_n),
      .word (word),
      .d    (d)
  );

  // Outputs, active low
  // d_cosim holds every output at zero through the operating point. Sending them inverted, to the
  // inverters of the SPICE fragment, gives the lane tails and clocks on from its operating point.
  assign d_n       = ~d;
  assign en_n      = ~en;
  assign duty_n    = ~duty;
  assign tail_en_n = ~tail_en;
  assign clk_en_n  = ~clk_en;

endmodule
