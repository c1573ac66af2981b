`timescale 1ns / 1ps

module cortia_trim_reset_test;

  localparam time HALF_PERIOD = 50ns;
  localparam logic [4:0] RESET_CODE = 5'd16;

  logic rst_n = 1'b1;
  logic cs_n = 1'b1;
  logic sclk = 1'b0;
  logic sdi = 1'b0;
  logic over0 = 1'b0;
  logic over1 = 1'b0;
  logic over2 = 1'b0;
  logic over3 = 1'b0;
  logic sdo;
  logic [4:0] code0, code1, code2, code3;
  logic settle0, settle1, settle2, settle3;

  cortia_trim dut (.*);

  int checks = 0;
  int failures = 0;
  integer seed = 90731;
  logic [15:0] received;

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
    check(!$isunknown(settle0), $sformatf("%s: settle0 is %b", when, settle0));
    check(!$isunknown(settle1), $sformatf("%s: settle1 is %b", when, settle1));
    check(!$isunknown(settle2), $sformatf("%s: settle2 is %b", when, settle2));
    check(!$isunknown(settle3), $sformatf("%s: settle3 is %b", when, settle3));
  endfunction

  function automatic void check_reset_values(string when);
    check(sdo === 1'b0, $sformatf("%s: sdo is %b, not 0", when, sdo));
    check(code0 === RESET_CODE, $sformatf("%s: code0 is %b, not %b", when, code0, RESET_CODE));
    check(code1 === RESET_CODE, $sformatf("%s: code1 is %b, not %b", when, code1, RESET_CODE));
    check(code2 === RESET_CODE, $sformatf("%s: code2 is %b, not %b", when, code2, RESET_CODE));
    check(code3 === RESET_CODE, $sformatf("%s: code3 is %b, not %b", when, code3, RESET_CODE));
    check(settle0 === 1'b1, $sformatf("%s: settle0 is %b, not 1", when, settle0));
    check(settle1 === 1'b1, $sformatf("%s: settle1 is %b, not 1", when, settle1));
    check(settle2 === 1'b1, $sformatf("%s: settle2 is %b, not 1", when, settle2));
    check(settle3 === 1'b1, $sformatf("%s: settle3 is %b, not 1", when, settle3));
  endfunction

  // flags toggled off the host's 10 ns grid, so asynchronous to sclk
  always begin
    #((1 + $unsigned($random(seed)) % 700000) / 1000.0);
    {over3, over2, over1, over0} = $random(seed);
  end

  task automatic clock_bits(logic [15:0] bits, int edges);
    for (int edge_index = 0; edge_index < edges; edge_index++) begin
      #(HALF_PERIOD / 2) sdi = bits[15 - edge_index];
      #(HALF_PERIOD / 2);
      check_known($sformatf("before edge %0d", edge_index + 1));
      received = {received[14:0], sdo};
      sclk = 1'b1;
      #(HALF_PERIOD) sclk = 1'b0;
      check_known($sformatf("edge %0d", edge_index + 1));
    end
  endtask

  initial begin
    #(100ms);
    $fatal(1, "reset test did not finish");
  end

  initial begin
    $timeformat(-9, 3, " ns", 1);

    // reset from power-up
    #(HALF_PERIOD) rst_n = 1'b0;
    #1;
    check_known("reset asserted");
    check_reset_values("reset asserted");

    // the port is busy while reset is held
    cs_n = 1'b0;
    clock_bits(16'b1_00_01_000000_00011, 16);
    cs_n = 1'b1;
    #(HALF_PERIOD);
    check_known("code write during reset");
    check_reset_values("code write during reset");
    cs_n = 1'b0;
    clock_bits(16'b1_01_00_000000_00000, 16);
    cs_n = 1'b1;
    #(HALF_PERIOD);
    check_known("settle write during reset");
    check_reset_values("settle write during reset");

    #(HALF_PERIOD) rst_n = 1'b1;
    #(HALF_PERIOD);
    check_known("reset released");
    check_reset_values("reset released");

    // status and settle read back after the release
    cs_n = 1'b0;
    received = '0;
    clock_bits(16'b0_10_00_000000_00000, 16);
    #(HALF_PERIOD) cs_n = 1'b1;
    #(HALF_PERIOD);
    check(!$isunknown(received), $sformatf("status read after reset: %b", received));
    cs_n = 1'b0;
    received = '0;
    clock_bits(16'b0_01_00_000000_00000, 16);
    #(HALF_PERIOD) cs_n = 1'b1;
    #(HALF_PERIOD);
    check(received[4:0] === 5'b01111, $sformatf("settle read after reset: %b, not 01111", received[4:0]));

    // a code and a settle write, then a reset in the middle of each kind of read
    for (int select = 0; select < 4; select++) begin
      cs_n = 1'b0;
      clock_bits(16'b1_00_10_000000_00101, 16);
      #(HALF_PERIOD) cs_n = 1'b1;
      #(HALF_PERIOD);
      cs_n = 1'b0;
      clock_bits(16'b1_01_00_000000_00000, 16);
      #(HALF_PERIOD) cs_n = 1'b1;
      #(HALF_PERIOD);
      check_known("after two writes");
      check(code2 === 5'd5, $sformatf("after two writes: code2 is %b, not 00101", code2));
      check({settle3, settle2, settle1, settle0} === 4'b0000,
            $sformatf("after two writes: settle3..0 are %b, not 0000", {settle3, settle2, settle1, settle0}));

      cs_n = 1'b0;
      clock_bits({1'b0, 2'(select), 13'b10_000000_00000}, 12);
      rst_n = 1'b0;
      #1;
      check_known("reset in a read");
      check_reset_values("reset in a read");
      #(HALF_PERIOD) rst_n = 1'b1;
      clock_bits(16'b0, 4);
      #(HALF_PERIOD) cs_n = 1'b1;
      #(HALF_PERIOD);
      check_known("after the cut read");
      check_reset_values("after the cut read");
    end

    $display("summary: checks %0d failures %0d", checks, failures);
    $finish;
  end

endmodule
