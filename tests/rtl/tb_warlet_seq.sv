`timescale 1ns / 1ps

module tb_warlet_seq;

  localparam real PERIOD = 125.0;
  localparam int WAKE = 20;
  localparam int PULSE = 2;
  localparam int WAIT = 8;
  localparam int LATENCY = 3;  // en or clear applied between edges to the first output edge, edges counted
  localparam int RANDOM_CYCLES = 200000;

  logic clk = 1'b0;
  logic rst_n;
  logic en = 1'b0;
  logic clear = 1'b0;
  logic bias_en;
  logic int_clr;
  logic ready;

  warlet_seq dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // REFERENCE MODEL
  // Edges are numbered from the start. A request is taken once wake-up has released int_clr, and every edge
  // time below is an absolute edge number.
  int         edge_number = 0;
  logic [1:0] model_en;
  logic [1:0] model_clear;
  logic       model_clear_last;
  logic       model_on;
  int         wake_end;              // edge at which wake-up releases int_clr
  int         release_edge;          // edge at which int_clr falls
  logic       model_bias_en;
  logic       model_int_clr;
  logic       model_ready;

  task automatic model_reset();
    model_en = 2'b00;
    model_clear = 2'b00;
    model_clear_last = 1'b0;
    model_on = 1'b0;
    wake_end = 0;
    release_edge = 0;
    model_bias_en = 1'b0;
    model_int_clr = 1'b1;
    model_ready = 1'b0;
  endtask

  initial model_reset();

  always @(negedge rst_n) model_reset();

  always @(posedge clk) begin
    logic en_seen;
    logic request;
    edge_number++;
    if (rst_n) begin
      en_seen = model_en[1];
      request = model_clear[1] && !model_clear_last;
      model_clear_last = model_clear[1];
      model_en = {model_en[0], en};
      model_clear = {model_clear[0], clear};

      if (!en_seen) begin
        model_on = 1'b0;
      end else if (!model_on) begin
        model_on = 1'b1;
        wake_end = edge_number + WAKE;
        release_edge = wake_end;
      end else if (request && edge_number > wake_end) begin
        release_edge = edge_number + PULSE;
      end

      model_bias_en = model_on;
      model_int_clr = !model_on || edge_number < release_edge;
      model_ready = model_on && edge_number >= release_edge + WAIT;
    end
  end

  // COMPARISON
  int failures = 0;
  int compared = 0;

  task automatic fail(string message);
    failures++;
    if (failures <= 20) $display("FAIL at %0t (edge %0d): %s", $time, edge_number, message);
  endtask

  always @(negedge clk) begin
    compared++;
    if ({bias_en, int_clr, ready} !== {model_bias_en, model_int_clr, model_ready})
      fail($sformatf("bias_en int_clr ready = %b %b %b, model %b %b %b", bias_en, int_clr, ready,
                     model_bias_en, model_int_clr, model_ready));
  end

  // STIMULUS HELPERS
  // Inputs move on falling edges, half a period away from the synchronizers' sampling edge.
  task automatic cycles(int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic apply_reset();
    @(negedge clk);
    rst_n = 1'b0;
    en = 1'b0;
    clear = 1'b0;
    cycles(4);
    rst_n = 1'b1;
    cycles(2);
  endtask

  task automatic expect_outputs(logic bias, logic clr, logic rdy, string where);
    if ({bias_en, int_clr, ready} !== {bias, clr, rdy})
      fail($sformatf("%s: bias_en int_clr ready = %b %b %b, expected %b %b %b", where, bias_en, int_clr, ready,
                     bias, clr, rdy));
  endtask

  typedef enum {BIAS_EN, INT_CLR, READY} output_t;

  function automatic logic level_of(output_t which);
    case (which)
      BIAS_EN: return bias_en;
      INT_CLR: return int_clr;
      default: return ready;
    endcase
  endfunction

  // Counts edges from now until the output reaches the level, and gives up after limit edges.
  task automatic edges_until(input output_t which, input logic level, input int limit, output int count);
    count = 0;
    while (level_of(which) !== level && count <= limit) begin
      @(posedge clk);
      #(PERIOD / 4);
      count++;
    end
  endtask

  // DIRECTED TIMING
  // Exact intervals, measured on the outputs alone, so that a fault shared by the RTL and the model still fails.
  task automatic check_wake_timing();
    int count;
    apply_reset();
    en = 1'b1;
    edges_until(BIAS_EN, 1'b1, 10, count);
    if (count != LATENCY) fail($sformatf("bias_en rose %0d edges after en, expected %0d", count, LATENCY));
    if (int_clr !== 1'b1) fail("int_clr low when bias_en rose");
    edges_until(INT_CLR, 1'b0, 100, count);
    if (count != WAKE) fail($sformatf("int_clr fell %0d edges after bias_en rose, expected %0d", count, WAKE));
    edges_until(READY, 1'b1, 200, count);
    if (count != WAIT) fail($sformatf("ready rose %0d edges after int_clr fell, expected %0d", count, WAIT));
    @(negedge clk);
  endtask

  task automatic check_clear_timing();
    int count;
    clear = 1'b1;
    edges_until(INT_CLR, 1'b1, 10, count);
    if (count != LATENCY) fail($sformatf("clear pulse began %0d edges after clear, expected %0d", count, LATENCY));
    if (ready !== 1'b0) fail("ready still high in the clear pulse");
    edges_until(INT_CLR, 1'b0, 10, count);
    if (count != PULSE) fail($sformatf("clear pulse lasted %0d edges, expected %0d", count, PULSE));
    edges_until(READY, 1'b1, 200, count);
    if (count != WAIT) fail($sformatf("ready rose %0d edges after the clear pulse, expected %0d", count, WAIT));

    // clear is still high: it must not act again
    cycles(3 * WAIT);
    expect_outputs(1'b1, 1'b0, 1'b1, "clear held high");
    clear = 1'b0;
    cycles(4);
  endtask

  // SEQUENCES
  task automatic wake_up();
    en = 1'b1;
    cycles(LATENCY + WAKE + WAIT + 2);
    expect_outputs(1'b1, 1'b0, 1'b1, "after wake-up");
  endtask

  task automatic pulse_clear(int width);
    clear = 1'b1;
    cycles(width);
    clear = 1'b0;
  endtask

  // en falls at a given number of cycles after it rose, then comes back.
  task automatic en_drop_after(int delay);
    apply_reset();
    en = 1'b1;
    cycles(delay);
    en = 1'b0;
    cycles(LATENCY + 1);
    expect_outputs(1'b0, 1'b1, 1'b0, $sformatf("en low after %0d cycles", delay));
    wake_up();
  endtask

  // A clear request lands a given number of cycles after en rose.
  task automatic clear_after(int delay, int width);
    apply_reset();
    en = 1'b1;
    cycles(delay);
    pulse_clear(width);
    cycles(LATENCY + WAKE + PULSE + WAIT + 4);
    expect_outputs(1'b1, 1'b0, 1'b1, $sformatf("clear at %0d cycles", delay));
  endtask

  task automatic random_sequence(int seed, int count);
    int remaining = count;
    int span;
    while (remaining > 0) begin
      span = 1 + ($unsigned($random(seed)) % 120);
      case ($unsigned($random(seed)) % 10)
        0, 1, 2: en = ~en;
        3, 4, 5: clear = ~clear;
        6:       begin en = ~en; clear = ~clear; end
        7:       span = 1;
        8:       begin
          @(negedge clk);
          #(PERIOD / 4) rst_n = 1'b0;
          #(PERIOD / 2) rst_n = 1'b1;
        end
        default: span = span * 2;
      endcase
      if (span > remaining) span = remaining;
      cycles(span);
      remaining -= span;
    end
  endtask

  initial begin
    int delay;

    $timeformat(-9, 1, " ns", 12);

    // reset with the clock running
    #1 rst_n = 1'b0;
    cycles(4);
    expect_outputs(1'b0, 1'b1, 1'b0, "in reset");
    rst_n = 1'b1;
    cycles(4);
    expect_outputs(1'b0, 1'b1, 1'b0, "after reset");

    check_wake_timing();
    check_clear_timing();

    // en low in every part of wake-up, the clear pulse and the wait
    for (delay = 0; delay < LATENCY + WAKE + WAIT + 4; delay += 5) en_drop_after(delay);
    apply_reset();
    wake_up();
    for (delay = 0; delay < PULSE + WAIT + 4; delay += 7) begin
      pulse_clear(1);
      cycles(delay);
      en = 1'b0;
      cycles(LATENCY + 1);
      expect_outputs(1'b0, 1'b1, 1'b0, $sformatf("en low %0d cycles into a clear", delay));
      wake_up();
    end

    // clear requests in wake-up (absorbed) and in the wait (restarts it)
    for (delay = 0; delay < LATENCY + WAKE + WAIT; delay += 3) clear_after(delay, 1);
    clear_after(8, 40);
    clear_after(LATENCY + WAKE + 10, 5);

    // clear held high through en rising, and clear toggling every cycle
    apply_reset();
    clear = 1'b1;
    cycles(10);
    wake_up();
    clear = 1'b0;
    cycles(3);
    repeat (50) begin
      clear = ~clear;
      cycles(1);
    end
    clear = 1'b0;
    cycles(LATENCY + PULSE + WAIT + 2);
    expect_outputs(1'b1, 1'b0, 1'b1, "after clear toggling");

    // en toggling every cycle
    apply_reset();
    repeat (200) begin
      en = ~en;
      cycles(1);
    end
    en = 1'b0;
    cycles(LATENCY + 1);
    expect_outputs(1'b0, 1'b1, 1'b0, "after en toggling");
    wake_up();

    // seeded random sequence
    apply_reset();
    random_sequence(20261224, RANDOM_CYCLES);

    cycles(2);
    $display("compared = %0d", compared);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
