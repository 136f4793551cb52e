// ============================================================================
// bw_seq_tb.sv  self-checking testbench of the sequencer
// ============================================================================

`timescale 1ns/1ps

module bw_seq_tb;

  // ---------------------------------------------------------------- settings
  localparam real HALF_PERIOD     = 2.5;
  localparam int  SYNC_EDGES      = 3;
  localparam int  MAIN_PRECHARGE  = 6;
  localparam int  MAIN_SETTLE     = 9;
  localparam int  SHORT_PRECHARGE = 3;
  localparam int  SHORT_SETTLE    = 2;
  localparam int  WAKE_EDGES      = SYNC_EDGES + MAIN_PRECHARGE + MAIN_SETTLE;
  localparam int  MAX_REPORTS     = 20;

  int errors;
  int checks;
  int unknown_outputs;
  bit checking;

  // ---------------------------------------------------------------- stimulus
  logic clk      = 1'b0;
  bit   clock_on = 1'b0;
  logic rst_n    = 1'b1;
  logic enable   = 1'b0;
  int   clock_edges;

  initial forever begin
    #(HALF_PERIOD);
    if (clock_on) clk = ~clk;
  end

  always @(posedge clk) clock_edges++;

  // ---------------------------------------------------------------- designs under test
  // A second copy with shorter counts shows that the parameters are honoured.
  // With GATE_NETLIST defined, the main copy and the reset copies are the
  // routed netlist (bw_seq_netlist), whose counts are fixed at the defaults,
  // and the short copy stays RTL.
  logic [2:0] main_word;
  logic [2:0] short_word;

`ifdef GATE_NETLIST
  bw_seq_netlist main_dut (
`else
  bw_seq #(.PRECHARGE_CYCLES(MAIN_PRECHARGE), .SETTLE_CYCLES(MAIN_SETTLE)) main_dut (
`endif
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (enable),
    .bias_en   (main_word[0]),
    .precharge (main_word[1]),
    .ready     (main_word[2])
  );

  bw_seq #(.PRECHARGE_CYCLES(SHORT_PRECHARGE), .SETTLE_CYCLES(SHORT_SETTLE)) short_dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (enable),
    .bias_en   (short_word[0]),
    .precharge (short_word[1]),
    .ready     (short_word[2])
  );

  // ---------------------------------------------------------------- reference model
  // The model counts rising clock edges since enable and rst_n were last both
  // high, and derives the outputs from that count alone.
  wire armed = enable & rst_n;
  int  armed_edges;

  always @(posedge clk) if (armed === 1'b1 && armed_edges < 1000) armed_edges++;
  always @(negedge armed) armed_edges = 0;

  function automatic logic [2:0] expected_word(input int edges, input int precharge_cycles,
                                               input int settle_cycles);
    if (armed !== 1'b1)                                        return 3'b000;
    if (edges < SYNC_EDGES)                                    return 3'b000;
    if (edges < SYNC_EDGES + precharge_cycles)                 return 3'b011;
    if (edges < SYNC_EDGES + precharge_cycles + settle_cycles) return 3'b001;
    return 3'b101;
  endfunction

  // ---------------------------------------------------------------- checker
  task automatic compare(input string name, input logic [2:0] actual, input logic [2:0] expected);
    for (int bit_index = 0; bit_index < 3; bit_index++) begin
      checks++;
      if (actual[bit_index] !== expected[bit_index]) begin
        errors++;
        if (errors <= MAX_REPORTS)
          $display("mismatch at %t: %s {ready,precharge,bias_en} = %b, expected %b (edges %0d)",
                   $realtime, name, actual, expected, armed_edges);
      end
    end
    if ($isunknown(actual)) unknown_outputs++;
  endtask

  task automatic check_outputs();
    compare("main",  main_word,  expected_word(armed_edges, MAIN_PRECHARGE,  MAIN_SETTLE));
    compare("short", short_word, expected_word(armed_edges, SHORT_PRECHARGE, SHORT_SETTLE));
  endtask

  task automatic check_true(input bit condition, input string what);
    checks++;
    if (!condition) begin
      errors++;
      if (errors <= MAX_REPORTS) $display("failed at %t: %s", $realtime, what);
    end
  endtask

  always @(posedge clk) if (checking) #1 check_outputs();
  always @(enable or rst_n) if (checking) #0.5 check_outputs();

  // ---------------------------------------------------------------- stimulus helpers
  // Stimulus moves 1.7 ns after a rising edge, never on an edge, because a
  // zero-delay race there would decide the count and not the design.
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #1.7;
  endtask

  task automatic go_idle();
    enable = 1'b0;
    rst_n  = 1'b1;
    cycles(4);
  endtask

  task automatic stop_clock();
    clock_on = 1'b0;
    #(4 * HALF_PERIOD);
  endtask

  task automatic start_clock();
    clock_on = 1'b1;
  endtask

  // ---------------------------------------------------------------- reset from power-up
  // Six more copies start from unknown flip-flops and leave reset with every
  // combination of enable level and clock state.
  logic       free_clk = 1'b0;
  logic       reset_rst_n = 1'b1;
  bit         reset_clocks_free = 1'b0;
  bit         reset_checking = 1'b0;
  logic [5:0] reset_enable;
  logic [5:0] reset_clk;
  logic [2:0] reset_word [6];

  always #(HALF_PERIOD) free_clk = ~free_clk;

  for (genvar copy = 0; copy < 6; copy++) begin : reset_copies
    localparam int CLOCK_MODE = copy / 2;

    assign reset_enable[copy] = (copy % 2 == 1) ? 1'b1 : 1'b0;
    assign reset_clk[copy]    = (CLOCK_MODE == 2 || reset_clocks_free) ? free_clk
                              : (CLOCK_MODE == 1);

`ifdef GATE_NETLIST
    bw_seq_netlist reset_dut (
`else
    bw_seq reset_dut (
`endif
      .clk       (reset_clk[copy]),
      .rst_n     (reset_rst_n),
      .enable    (reset_enable[copy]),
      .bias_en   (reset_word[copy][0]),
      .precharge (reset_word[copy][1]),
      .ready     (reset_word[copy][2])
    );
  end

  task automatic check_known();
    for (int copy = 0; copy < 6; copy++) begin
      checks++;
      if ($isunknown(reset_word[copy])) begin
        unknown_outputs++;
        errors++;
        if (errors <= MAX_REPORTS)
          $display("unknown at %t: reset copy %0d = %b", $realtime, copy, reset_word[copy]);
      end
    end
  endtask

  always @(posedge free_clk) if (reset_checking) #1 check_known();

  task automatic reset_test();
    #3.1  reset_rst_n = 1'b0;
    #0.5  check_known();
    #5.0  reset_rst_n = 1'b1;
    #0.5  check_known();
    reset_checking = 1'b1;
    #20   check_known();
    reset_clocks_free = 1'b1;
    #100;

    // reset again with every clock running
    reset_rst_n = 1'b0;
    #0.5  check_known();
    #6.0  reset_rst_n = 1'b1;
    #100  reset_checking = 1'b0;
  endtask

  // ---------------------------------------------------------------- tests
  int first_bias_edge;
  int precharge_samples;
  int settle_samples;

  initial begin
    $timeformat(-9, 2, " ns", 0);
    reset_test();

    // reset of the main copies, from unknown state
    start_clock();
    #0.9 rst_n = 1'b0;
    checking = 1'b1;
    cycles(3);
    rst_n = 1'b1;
    cycles(4);

    // normal wake with exact cycle counts
    first_bias_edge   = -1;
    precharge_samples = 0;
    settle_samples    = 0;
    enable = 1'b1;
    for (int edge_number = 1; edge_number <= WAKE_EDGES + 4; edge_number++) begin
      @(posedge clk);
      #1;
      if (main_word[0] === 1'b1 && first_bias_edge < 0) first_bias_edge = edge_number;
      if (main_word === 3'b011) precharge_samples++;
      if (main_word === 3'b001) settle_samples++;
    end
    check_true(first_bias_edge == SYNC_EDGES, "bias_en on the third edge after enable");
    check_true(precharge_samples == MAIN_PRECHARGE, "precharge lasts its cycle count");
    check_true(settle_samples == MAIN_SETTLE, "settle lasts its cycle count");
    check_true(main_word === 3'b101, "ready after the wake");
    #0.7;
    go_idle();

    // enable dropping in every state
    for (int hold = 0; hold <= WAKE_EDGES + 2; hold++) begin
      enable = 1'b1;
      cycles(hold);
      enable = 1'b0;
      cycles(4);
    end

    // clock stopped in every state, then enable falling
    for (int hold = 0; hold <= WAKE_EDGES + 2; hold++) begin
      int edges_before;

      enable = 1'b1;
      cycles(hold);
      if (hold % 2 == 1) #(HALF_PERIOD);
      stop_clock();
      check_outputs();
      edges_before = clock_edges;
      enable = 1'b0;
      #3 check_outputs();
      check_true(main_word === 3'b000 && short_word === 3'b000, "outputs low with the clock stopped");
      check_true(clock_edges == edges_before, "no clock edge while stopped");
      start_clock();
      cycles(4);
    end

    // enable pulses shorter than the synchroniser
    for (int width_step = 1; width_step <= 9; width_step++) begin
      for (int phase_step = 0; phase_step < 5; phase_step++) begin
        @(posedge clk);
        #(0.3 + phase_step * 0.9);
        enable = 1'b1;
        #(width_step * 1.05);
        enable = 1'b0;
        cycles(4);
        check_true(main_word[0] === 1'b0 && short_word[0] === 1'b0, "short pulse leaves bias off");
      end
    end

    // rst_n asserted in every state
    for (int hold = 0; hold <= WAKE_EDGES + 2; hold++) begin
      enable = 1'b1;
      cycles(hold);
      rst_n = 1'b0;
      cycles(2);
      rst_n = 1'b1;
      cycles(WAKE_EDGES + 2);
      check_true(main_word === 3'b101, "wakes again after reset");
      go_idle();
    end

    // rst_n asserted with the clock stopped
    enable = 1'b1;
    cycles(WAKE_EDGES + 2);
    stop_clock();
    rst_n = 1'b0;
    #3 check_outputs();
    check_true(main_word === 3'b000, "reset clears without the clock");
    rst_n = 1'b1;
    start_clock();
    go_idle();

    checking = 1'b0;
    $display("errors = %0d", errors);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // ---------------------------------------------------------------- watchdog
  initial begin
    #200us;
    $display("watchdog expired");
    $fatal(1);
  end

endmodule
