`timescale 1ns / 1ps

// Power-on reset test of seq, counting unknown output bits after the supply ramp
module seq_reset_tb;

  localparam int UNITS = 4;
  localparam real SQ_PERIOD = 6250.0;

  // Every input starts unknown or floating, as it does while VDDD ramps.
  logic [UNITS-1:0] en = 'x;
  logic [UNITS-1:0] bias_ok = 'x;
  logic [UNITS-1:0] sq = 'z;
  wire  [UNITS-1:0] bias_en;
  wire  [UNITS-1:0] ready;

  for (genvar unit = 0; unit < UNITS; unit++) begin : units
    seq dut (
        .EN     (en[unit]),
        .BIAS_OK(bias_ok[unit]),
        .SQ     (sq[unit]),
        .BIAS_EN(bias_en[unit]),
        .READY  (ready[unit])
    );
  end

  int samples = 0;
  int unknowns = 0;
  int ramp_unknowns = 0;

  function automatic int unknown_bits(int unit);
    return int'($isunknown(bias_en[unit])) + int'($isunknown(ready[unit]));
  endfunction

  function automatic void sample(int unit, string what);
    int bits = unknown_bits(unit);
    samples++;
    unknowns += bits;
    if (bits > 0)
      $display("unknown %0.3f us unit %0d %s: EN=%b BIAS_OK=%b SQ=%b BIAS_EN=%b READY=%b",
               $realtime / 1000.0, unit, what, en[unit], bias_ok[unit], sq[unit],
               bias_en[unit], ready[unit]);
  endfunction

  task automatic sq_edges(int unit, int count);
    repeat (count) begin
      #(SQ_PERIOD / 2.0) sq[unit] = 1'b1;
      #(SQ_PERIOD / 2.0) sq[unit] = 1'b0;
    end
  endtask

  // Entered as soon as reset is asserted and EN is known.
  task automatic in_reset(int unit, real hold);
    #1 sample(unit, "1 ns after reset with EN known");
    #99 sample(unit, "100 ns after reset");
    #900 sample(unit, "1 us after reset");
    #(hold - 1001.0) sample(unit, "1 ns before release");
    #1;
  endtask

  // Entered with EN high and BIAS_OK low. The bias comes up, SQ starts, READY
  // rises, and the macro is switched off and on again.
  task automatic release_and_count(int unit);
    bias_ok[unit] = 1'b1;
    #1 sample(unit, "1 ns after release");
    #999 sample(unit, "1 us after release");
    #1000 sq[unit] = 1'b0;
    for (int edge_number = 1; edge_number <= 40; edge_number++) begin
      sq_edges(unit, 1);
      if (edge_number <= 3 || edge_number == 10 || edge_number >= 33)
        #1 sample(unit, $sformatf("after SQ edge %0d", edge_number));
    end

    en[unit] = 1'b0;
    #1 sample(unit, "1 ns after EN falls");
    #499 bias_ok[unit] = 1'b0;
    #1 sample(unit, "1 ns after BIAS_OK falls");
    #5000 sample(unit, "in power-down");

    en[unit] = 1'b1;
    #1 sample(unit, "1 ns after EN rises again");
    #8000 bias_ok[unit] = 1'b1;
    #1 sample(unit, "1 ns after the second release");
    sq_edges(unit, 34);
    #1 sample(unit, "after 34 edges of the second wake-up");
  endtask

  initial begin
    // ramp sample
    // No reset has asserted yet, so READY must still be unknown here, or the
    // flops were given a start value that silicon does not have.
    #1000;
    for (int unit = 0; unit < UNITS; unit++) ramp_unknowns += $isunknown(ready[unit]);

    #100_000_000;
    $display("reset test timed out");
    $finish;
  end

  initial begin
    fork
      // EN high during the ramp, SQ floating
      begin
        #2000 en[0] = 1'b1;
        #1000 bias_ok[0] = 1'b0;
        in_reset(0, 9000.0);
        release_and_count(0);
      end

      // BIAS_OK low before EN is known, SQ low
      begin
        #1000 sq[1] = 1'b0;
        #500 bias_ok[1] = 1'b0;
        #2500 en[1] = 1'b1;
        in_reset(1, 8000.0);
        release_and_count(1);
      end

      // SQ glitching while the supply ramps
      begin
        #200 sq[2] = 1'b1;
        #200 sq[2] = 1'b0;
        en[2] = 1'b1;
        #200 sq[2] = 1'b1;
        #200 sq[2] = 1'bx;
        #1200 sq[2] = 1'b0;
        #1000 bias_ok[2] = 1'b0;
        in_reset(2, 9000.0);
        release_and_count(2);
      end

      // EN low during the ramp, then an ordinary wake-up
      begin
        #2000 en[3] = 1'b0;
        fork
          in_reset(3, 17000.0);
          #500 bias_ok[3] = 1'b0;
          #1000 sq[3] = 1'b0;
        join
        en[3] = 1'b1;
        in_reset(3, 8000.0);
        release_and_count(3);
      end
    join

    $display("reset_samples = %0d", samples);
    $display("reset_ramp_unknowns = %0d", ramp_unknowns);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
