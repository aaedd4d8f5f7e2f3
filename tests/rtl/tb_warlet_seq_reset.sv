`timescale 1ns / 1ps

module tb_warlet_seq_reset;

  localparam real PERIOD = 125.0;

  logic clk = 1'b0;
  logic rst_n;
  logic en = 1'b0;
  logic clear = 1'b0;
  logic bias_en;
  logic int_clr;
  logic ready;

  warlet_seq dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // An output counts as unknown when it is X or Z, or not at its reset level.
  int unknown_outputs = 0;
  int samples = 0;

  task automatic sample(string where);
    samples++;
    if (bias_en !== 1'b0) begin
      unknown_outputs++;
      $display("%s at %0t: bias_en = %b", where, $time, bias_en);
    end
    if (int_clr !== 1'b1) begin
      unknown_outputs++;
      $display("%s at %0t: int_clr = %b", where, $time, int_clr);
    end
    if (ready !== 1'b0) begin
      unknown_outputs++;
      $display("%s at %0t: ready = %b", where, $time, ready);
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 12);

    // reset from power-up, clock stopped, then running
    #1 rst_n = 1'b0;
    #10 sample("in reset, clock stopped");
    repeat (3) @(negedge clk) sample("in reset");
    rst_n = 1'b1;
    repeat (20) @(negedge clk) sample("after reset");

    // reset in the middle of wake-up, released just after a rising edge
    en = 1'b1;
    repeat (30) @(negedge clk);
    en = 1'b0;
    #(PERIOD / 4) rst_n = 1'b0;
    #10 sample("reset in wake-up");
    @(posedge clk);
    #0.1 rst_n = 1'b1;
    repeat (20) @(negedge clk) sample("after a second reset");

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
