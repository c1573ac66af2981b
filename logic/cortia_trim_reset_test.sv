`timescale 1ns / 1ps

module cortia_trim_reset_test;

  localparam time HALF_PERIOD = 50ns;
  localparam logic [4:0] RESET_CODE = 5'd16;

  logic rst_n = 1'b1;
  logic cs_n = 1'b1;
  logic sclk = 1'b0;
  logic sdi = 1'b0;
  logic sdo;
  logic [4:0] code0, code1, code2, code3;

  cortia_trim dut (.*);

  int checks = 0;
  int failures = 0;

  function automatic void check(bit good, string what);
    checks++;
    if (!good) begin
      failures++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endfunction

  // each output on its own, since $isunknown of a concatenation can miss one
  function automatic void check_known(string when);
    check(!$isunknown(sdo), $sformatf("%s: sdo is %b", when, sdo));
    check(!$isunknown(code0), $sformatf("%s: code0 is %b", when, code0));
    check(!$isunknown(code1), $sformatf("%s: code1 is %b", when, code1));
    check(!$isunknown(code2), $sformatf("%s: code2 is %b", when, code2));
    check(!$isunknown(code3), $sformatf("%s: code3 is %b", when, code3));
  endfunction

  function automatic void check_reset_values(string when);
    check(sdo === 1'b0, $sformatf("%s: sdo is %b, not 0", when, sdo));
    check(code0 === RESET_CODE, $sformatf("%s: code0 is %b, not %b", when, code0, RESET_CODE));
    check(code1 === RESET_CODE, $sformatf("%s: code1 is %b, not %b", when, code1, RESET_CODE));
    check(code2 === RESET_CODE, $sformatf("%s: code2 is %b, not %b", when, code2, RESET_CODE));
    check(code3 === RESET_CODE, $sformatf("%s: code3 is %b, not %b", when, code3, RESET_CODE));
  endfunction

  task automatic clock_bits(logic [7:0] bits, int edges);
    for (int edge_index = 0; edge_index < edges; edge_index++) begin
      #(HALF_PERIOD / 2) sdi = bits[7 - edge_index];
      #(HALF_PERIOD / 2) sclk = 1'b1;
      #(HALF_PERIOD) sclk = 1'b0;
      check_known($sformatf("edge %0d", edge_index + 1));
    end
  endtask

  initial begin
    #(100ms);
    $fatal(1, "reset test did not finish");
  end

  initial begin
    $timeformat(-9, 0, " ns", 1);

    // reset from power-up
    #(HALF_PERIOD) rst_n = 1'b0;
    #1;
    check_known("reset asserted");
    check_reset_values("reset asserted");

    // the port is busy while reset is held
    cs_n = 1'b0;
    clock_bits(8'b1_01_00011, 8);
    cs_n = 1'b1;
    #(HALF_PERIOD);
    check_known("frame during reset");
    check_reset_values("frame during reset");

    #(HALF_PERIOD) rst_n = 1'b1;
    #(HALF_PERIOD);
    check_known("reset released");
    check_reset_values("reset released");

    // one write, then a reset in the middle of a read
    cs_n = 1'b0;
    clock_bits(8'b1_10_00101, 8);
    #(HALF_PERIOD) cs_n = 1'b1;
    #(HALF_PERIOD);
    check_known("after a write");
    check(code2 === 5'd5, $sformatf("after a write: code2 is %b, not 00101", code2));

    cs_n = 1'b0;
    clock_bits(8'b0_10_00000, 5);
    rst_n = 1'b0;
    #1;
    check_known("reset in a frame");
    check_reset_values("reset in a frame");
    #(HALF_PERIOD) rst_n = 1'b1;
    clock_bits(8'b000_00000, 3);
    #(HALF_PERIOD) cs_n = 1'b1;
    #(HALF_PERIOD);
    check_known("after the cut frame");
    check_reset_values("after the cut frame");

    $display("summary: checks %0d failures %0d", checks, failures);
    $finish;
  end

endmodule
