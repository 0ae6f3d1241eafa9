`timescale 1ns / 1ps

// Self-checking testbench of seq around a behavioural SQ
module seq_tb;

  // READY rises on the 34th SQ rising edge after the release: two for the
  // synchroniser and 32 counted.
  localparam int READY_EDGE = 34;
  localparam int MAX_REPORTS = 40;

  logic EN;
  logic BIAS_OK;
  logic SQ = 1'b0;
  logic BIAS_EN;
  logic READY;

  seq dut (
      .EN     (EN),
      .BIAS_OK(BIAS_OK),
      .SQ     (SQ),
      .BIAS_EN(BIAS_EN),
      .READY  (READY)
  );

  int checks = 0;
  int failures = 0;
  string case_name = "start";

  function automatic void check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= MAX_REPORTS)
        $display("FAIL %0.3f us [%s] %s (EN=%b BIAS_OK=%b SQ=%b BIAS_EN=%b READY=%b)",
                 $realtime / 1000.0, case_name, what, EN, BIAS_OK, SQ, BIAS_EN, READY);
    end
  endfunction

  // behavioural SQ
  // The oscillator is absent (SQ low) until sq_run is set. Clearing sq_run stops
  // SQ low after the current high phase, and sq_hold_high stops it high after
  // the next rising edge. Every rising edge is announced 1 ns ahead by sq_pre_edge.
  real sq_period = 6250.0;
  real sq_duty = 0.5;
  bit  sq_run = 1'b0;
  bit  sq_hold_high = 1'b0;
  event sq_pre_edge;

  always begin
    wait (sq_run);
    #(sq_period * (1.0 - sq_duty) - 1.0);
    ->sq_pre_edge;
    #1.0 SQ = 1'b1;
    wait (!sq_hold_high);
    #(sq_period * sq_duty) SQ = 1'b0;
  end

  // reference model
  // It counts the SQ rising edges seen while EN and BIAS_OK are both high.
  int model_edges = 0;
  logic expected_ready;

  always @(posedge SQ) if (EN === 1'b1 && BIAS_OK === 1'b1) model_edges = model_edges + 1;
  always @(EN or BIAS_OK) if (EN !== 1'b1 || BIAS_OK !== 1'b1) model_edges = 0;

  assign expected_ready = EN === 1'b1 && BIAS_OK === 1'b1 && model_edges >= READY_EDGE;

  // checks that run all the time
  always @(sq_pre_edge) check(READY === expected_ready, $sformatf("READY before SQ edge %0d", model_edges + 1));

  always @(posedge SQ) begin
    #1.0;
    check(READY === expected_ready, $sformatf("READY after SQ edge %0d", model_edges));
  end

  // armed once the first reset has cleared the flops
  bit armed = 1'b0;

  always @(READY or expected_ready) begin
    #0.001;
    if (armed) check(READY === expected_ready, "READY agrees with the model");
  end

  always @(EN or BIAS_EN) begin
    #0.001;
    check(BIAS_EN === EN, "BIAS_EN follows EN");
  end

  // stimulus helpers
  task automatic set_sq(real frequency_khz, real duty);
    sq_period = 1.0e6 / frequency_khz;
    sq_duty = duty;
  endtask

  task automatic mid_high();
    @(posedge SQ);
    #(sq_period * sq_duty / 2.0);
  endtask

  task automatic mid_low();
    @(negedge SQ);
    #(sq_period * (1.0 - sq_duty) / 2.0);
  endtask

  task automatic edges(int count);
    repeat (count) @(posedge SQ);
  endtask

  task automatic expect_outputs(logic ready, string what);
    check(READY === ready, $sformatf("READY %b %s", ready, what));
    check(BIAS_EN === EN, $sformatf("BIAS_EN equals EN %s", what));
  endtask

  // Ten samples over a wait, because no edge check runs while SQ is stopped.
  task automatic hold_and_sample(real duration, logic ready, string what);
    repeat (10) begin
      #(duration / 10.0);
      expect_outputs(ready, what);
    end
  endtask

  // Counts the edges itself from a release between two edges, and checks
  // READY 1 ns before and 1 ns after each rising edge up to READY_EDGE.
  task automatic count_to_ready(string what);
    for (int edge_number = 1; edge_number <= READY_EDGE; edge_number++) begin
      @(sq_pre_edge);
      check(READY === 1'b0, $sformatf("%s: READY low before edge %0d", what, edge_number));
      @(posedge SQ);
      #1.0;
      check(model_edges == edge_number, $sformatf("%s: model saw edge %0d", what, edge_number));
      check(READY === (edge_number == READY_EDGE),
            $sformatf("%s: READY %0d after edge %0d", what, edge_number == READY_EDGE, edge_number));
    end
  endtask

  // Back to the power-down state: EN and BIAS_OK low, SQ absent.
  task automatic power_down();
    if (sq_run && !sq_hold_high) mid_high();
    sq_run = 1'b0;
    sq_hold_high = 1'b0;
    wait (SQ === 1'b0);
    #1000;
    EN = 1'b0;
    BIAS_OK = 1'b0;
    #1000;
    expect_outputs(1'b0, "in power-down");
  endtask

  // Wake-up as in the macro: EN, the bias a few us later, then SQ.
  task automatic wake_up(string what);
    EN = 1'b1;
    #8000 BIAS_OK = 1'b1;
    #2000 sq_run = 1'b1;
    count_to_ready(what);
  endtask

  // cases
  task automatic case_en_without_sq();
    case_name = "EN without SQ";
    set_sq(160.0, 0.5);
    expect_outputs(1'b0, "at the start");
    EN = 1'b1;
    #1 expect_outputs(1'b0, "1 ns after EN rises");
    hold_and_sample(20000.0, 1'b0, "with EN high and no bias");
    BIAS_OK = 1'b1;
    hold_and_sample(100000.0, 1'b0, "with no SQ");
    EN = 1'b0;
    #1 expect_outputs(1'b0, "1 ns after EN falls with no SQ");
    #3000 EN = 1'b1;
    #1 expect_outputs(1'b0, "1 ns after EN rises again with no SQ");
    #5000 sq_run = 1'b1;
    count_to_ready("first SQ after EN");
    mid_high();
    EN = 1'b0;
    #1 expect_outputs(1'b0, "1 ns after EN falls");
    hold_and_sample(10000.0, 1'b0, "with EN low and SQ running");
    power_down();
  endtask

  task automatic case_exact_count(real frequency_khz, real duty);
    case_name = $sformatf("count at %0.0f kHz, duty %0.2f", frequency_khz, duty);
    set_sq(frequency_khz, duty);
    wake_up("wake-up");
    edges(80);
    #1 expect_outputs(1'b1, "80 edges after READY");
    mid_high();
    EN = 1'b0;
    #1 expect_outputs(1'b0, "1 ns after EN falls");
    mid_high();
    EN = 1'b1;
    count_to_ready("second wake-up");
    power_down();
  endtask

  // SQ runs while the bias is not yet up, which the count must ignore.
  task automatic case_bias_ok_at_power_up();
    case_name = "BIAS_OK low at power-up";
    set_sq(191.0, 0.5);
    EN = 1'b1;
    sq_run = 1'b1;
    edges(60);
    #1 expect_outputs(1'b0, "after 60 edges with BIAS_OK low");
    mid_high();
    BIAS_OK = 1'b1;
    count_to_ready("BIAS_OK rises");
    power_down();
  endtask

  task automatic case_bias_ok_drop();
    case_name = "BIAS_OK drop";
    set_sq(160.0, 0.5);
    wake_up("wake-up");
    mid_high();
    BIAS_OK = 1'b0;
    #1 expect_outputs(1'b0, "1 ns after BIAS_OK falls after READY");
    edges(3);
    mid_high();
    BIAS_OK = 1'b1;
    edges(20);
    mid_high();
    BIAS_OK = 1'b0;
    #1 expect_outputs(1'b0, "1 ns after BIAS_OK falls during the count");
    edges(3);
    #1 expect_outputs(1'b0, "3 edges into the BIAS_OK drop");
    mid_high();
    BIAS_OK = 1'b1;
    count_to_ready("BIAS_OK back");
    power_down();
  endtask

  task automatic case_en_glitch();
    case_name = "EN glitch";
    set_sq(136.0, 0.4);
    wake_up("wake-up");

    // after READY
    mid_low();
    EN = 1'b0;
    #1 expect_outputs(1'b0, "1 ns into a glitch after READY");
    #(sq_period * 0.3) EN = 1'b1;
    count_to_ready("glitch after READY");

    // during the count, between two edges
    edges(15);
    mid_high();
    EN = 1'b0;
    #(sq_period * 0.1) EN = 1'b1;
    count_to_ready("glitch between edges");

    // during the count, across one rising edge
    edges(15);
    mid_low();
    EN = 1'b0;
    #(sq_period * 0.5) EN = 1'b1;
    count_to_ready("glitch across an edge");

    // 20 ns, during the count and after READY
    edges(25);
    mid_high();
    EN = 1'b0;
    #20 EN = 1'b1;
    count_to_ready("20 ns glitch during the count");
    edges(5);
    mid_high();
    EN = 1'b0;
    #20 EN = 1'b1;
    #1 expect_outputs(1'b0, "after a 20 ns glitch after READY");
    count_to_ready("20 ns glitch after READY");
    power_down();
  endtask

  task automatic case_sq_stop();
    case_name = "SQ stop";
    set_sq(160.0, 0.5);
    EN = 1'b1;
    BIAS_OK = 1'b1;
    #1000 sq_run = 1'b1;

    // stopped low in the synchroniser, then in the count
    mid_high();
    sq_run = 1'b0;
    hold_and_sample(50000.0, 1'b0, "while SQ is stopped after edge 1");
    sq_run = 1'b1;
    edges(8);
    mid_high();
    sq_run = 1'b0;
    hold_and_sample(200000.0, 1'b0, "while SQ is stopped after edge 10");
    sq_run = 1'b1;
    edges(22);
    #1 check(model_edges == 32 && READY === 1'b0, "READY low after edge 32 with two stops");

    // stopped high after edge 33, so READY waits for edge 34
    mid_low();
    sq_hold_high = 1'b1;
    @(posedge SQ);
    #1 check(model_edges == 33 && READY === 1'b0, "READY low after edge 33");
    hold_and_sample(100000.0, 1'b0, "while SQ is stopped high after edge 33");
    sq_hold_high = 1'b0;
    @(posedge SQ);
    #1 check(model_edges == 34 && READY === 1'b1, "READY high after edge 34 once SQ restarts");

    // stopped low after edge 33
    mid_high();
    EN = 1'b0;
    #1000 EN = 1'b1;
    edges(32);
    mid_high();
    sq_run = 1'b0;
    hold_and_sample(100000.0, 1'b0, "while SQ is stopped low after edge 33");
    sq_run = 1'b1;
    @(posedge SQ);
    #1 check(model_edges == 34 && READY === 1'b1, "READY high after edge 34 once SQ restarts low");

    // stopped after READY
    mid_high();
    sq_run = 1'b0;
    hold_and_sample(50000.0, 1'b1, "while SQ is stopped after READY");
    EN = 1'b0;
    #1 expect_outputs(1'b0, "1 ns after EN falls with SQ stopped");
    #1000 EN = 1'b1;
    hold_and_sample(20000.0, 1'b0, "with EN back and SQ stopped");
    power_down();
  endtask

  // The period changes every cycle, as it does while the amplitude grows.
  task automatic case_drifting_sq();
    case_name = "drifting SQ";
    set_sq(191.0, 0.6);
    EN = 1'b1;
    BIAS_OK = 1'b1;
    #1000 sq_run = 1'b1;
    for (int edge_number = 1; edge_number <= 40; edge_number++) begin
      @(posedge SQ);
      #1 check(READY === (edge_number >= READY_EDGE), $sformatf("READY after drifting edge %0d", edge_number));
      sq_period = 1.0e6 / (191.0 - 1.3 * edge_number);
      sq_duty = edge_number % 2 ? 0.35 : 0.65;
    end
    power_down();
  endtask

  // A hung case ends here rather than running SQ for ever.
  initial begin
    #100_000_000;
    check(1'b0, "bench timed out");
    finish_bench();
  end

  task automatic finish_bench();
    $display("bench_checks = %0d", checks);
    $display("bench_failures = %0d", failures);
    $finish;
  endtask

  initial begin
    #10;
    EN = 1'b0;
    BIAS_OK = 1'b0;
    #1000 armed = 1'b1;
    case_en_without_sq();
    case_exact_count(160.0, 0.5);
    case_exact_count(136.0, 0.4);
    case_exact_count(191.0, 0.6);
    case_exact_count(160.0, 0.1);
    case_bias_ok_at_power_up();
    case_bias_ok_drop();
    case_en_glitch();
    case_sq_stop();
    case_drifting_sq();
    finish_bench();
  end

endmodule
