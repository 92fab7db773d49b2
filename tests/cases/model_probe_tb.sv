`timescale 1ps / 1ps

// Drives lane_model alone with one word repeated and prints what tests/test_model.py asks for
// with +probe=far, filter, eye or rx.
module model_probe_tb;

  localparam int WORD_PS = 6400;

  logic        clk = 1'b0;
  logic [63:0] word;
  logic [4:0]  en;
  logic [6:0]  duty = '0;
  logic        bias_ok;
  logic        up;
  logic [63:0] rx_word;

  always #(WORD_PS / 2) clk = ~clk;

  lane_model lane (
      .wclk   (clk),
      .word   (word),
      .en     (en),
      .duty   (duty),
      .tail_en(1'b1),
      .clk_en (1'b1),
      .bias_ok(bias_ok),
      .up     (up),
      .rx_word(rx_word)
  );

  initial begin : probe
    string mode;
    int    words, k, n;
    real   spans[0:5];
    if (!$value$plusargs("probe=%s", mode)) $fatal(1, "probe: give +probe=far|filter|eye|rx");
    if (!$value$plusargs("word=%h", word)) word = 64'h0f0f_3355_00ff_a5c3;
    if (!$value$plusargs("en=%b", en)) en = 5'b01011;
    if (!$value$plusargs("words=%d", words)) words = 8;

    if (mode == "filter") begin
      // step of 1 V from rest, read after each span
      spans = '{1e-9, 3e-9, 6.4e-9, 10e-9, 20e-9, 51.2e-9};
      #1;
      for (k = 0; k < 6; k++) begin
        lane.filter_first = 0;
        lane.filter_second = 0;
        lane.filter_step(1.0, spans[k]);
        $display("filter %e %e", spans[k], lane.filter_second);
      end
      $finish;
    end

    repeat (words) @(posedge clk);
    #1;
    if (mode == "far") begin
      // every bit of the word launched three words before the last, in its middle
      k = lane.bit_total - 4 * 64;
      for (n = 0; n < 64; n++)
        $display("far %0d %e", lane.bit_value[(k + n) % 1024],
                 lane.far_end(lane.bit_start(k + n) + 50e-12));
    end else if (mode == "eye") begin
      lane.report_eye(127);
    end else if (mode == "rx") begin
      $display("sent %h", word);
      repeat (4) begin
        @(posedge clk);
        #1 $display("rx %h", rx_word);
      end
    end else begin
      $fatal(1, "probe: unknown mode %s", mode);
    end
    $finish;
  end

endmodule
