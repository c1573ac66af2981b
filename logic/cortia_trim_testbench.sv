`timescale 1ns / 1ps

module cortia_trim_testbench;

  localparam time HALF_PERIOD = 50ns;
  localparam time DATA_DELAY = 20ns;
  localparam int RANDOM_FRAMES = 3000;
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
  integer seed = 715517;

  // reference model
  logic [4:0] model_codes[4];
  int model_edges;
  logic [7:0] model_word;
  logic [1:0] model_address;

  function automatic void model_reset();
    for (int channel = 0; channel < 4; channel++) model_codes[channel] = RESET_CODE;
    model_edges = 0;
    model_word = '0;
  endfunction

  function automatic void model_rise(logic value);
    model_edges++;
    model_word = {model_word[6:0], value};
    if (model_edges == 3) model_address = model_word[1:0];
  endfunction

  function automatic void model_end();
    if (model_edges == 8 && model_word[7]) model_codes[model_word[6:5]] = model_word[4:0];
  endfunction

  // checks
  function automatic void check(bit good, string what);
    checks++;
    if (!good) begin
      failures++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endfunction

  function automatic logic [4:0] code_output(int channel);
    case (channel)
      0: return code0;
      1: return code1;
      2: return code2;
      default: return code3;
    endcase
  endfunction

  function automatic void check_codes(string when);
    for (int channel = 0; channel < 4; channel++)
      check(code_output(channel) === model_codes[channel],
            $sformatf("%s: code%0d is %b, model %b", when, channel, code_output(channel), model_codes[channel]));
  endfunction

  // sampled as the host would, just before the rising edge
  function automatic void check_sdo();
    logic expected;
    if (model_edges < 3 || model_edges > 7) return;
    expected = model_codes[model_address][7 - model_edges];
    check(sdo === expected, $sformatf("sdo before edge %0d of a frame to channel %0d is %b, model %b",
                                      model_edges + 1, model_address, sdo, expected));
  endfunction

  // host
  task automatic pulse_reset();
    #(DATA_DELAY) rst_n = 1'b0;
    model_reset();
    #(DATA_DELAY) rst_n = 1'b1;
  endtask

  task automatic clock_edge(logic value);
    #(DATA_DELAY) sdi = value;
    #(HALF_PERIOD - DATA_DELAY);
    check_sdo();
    sclk = 1'b1;
    model_rise(value);
    #(HALF_PERIOD) sclk = 1'b0;
  endtask

  // bits go out MSB first from bit 31, and a reset_after of 0 or more resets after that many edges
  task automatic send_frame(logic [31:0] bits, int edges, int reset_after = -1);
    cs_n = 1'b0;
    model_edges = 0;
    model_word = '0;
    if (reset_after == 0) pulse_reset();
    for (int edge_index = 0; edge_index < edges; edge_index++) begin
      clock_edge(bits[31 - edge_index]);
      if (edge_index + 1 == reset_after) pulse_reset();
    end
    #(HALF_PERIOD) cs_n = 1'b1;
    model_end();
    #(DATA_DELAY);
    check_codes($sformatf("after a frame of %0d edges", edges));
    check(sdo === 1'b0, $sformatf("sdo is %b with cs_n high", sdo));
    #(HALF_PERIOD);
  endtask

  task automatic write(int channel, int code, int edges = 8, int reset_after = -1);
    send_frame({1'b1, 2'(channel), 5'(code), 24'($random(seed))}, edges, reset_after);
  endtask

  task automatic read(int channel, int edges = 8);
    send_frame({1'b0, 2'(channel), 5'($random(seed)), 24'($random(seed))}, edges);
  endtask

  // sclk and sdi toggled for another device while cs_n is high
  task automatic foreign_clocks(int edges);
    for (int edge_index = 0; edge_index < edges; edge_index++) begin
      #(DATA_DELAY) sdi = $random(seed);
      #(HALF_PERIOD - DATA_DELAY) sclk = 1'b1;
      #(HALF_PERIOD) sclk = 1'b0;
    end
    #(DATA_DELAY);
    check_codes("after foreign clocks");
    check(sdo === 1'b0, "sdo low during foreign clocks");
  endtask

  initial begin
    #(100ms);
    $fatal(1, "testbench did not finish");
  end

  initial begin
    int choice, edges, reset_after;

    $timeformat(-9, 0, " ns", 1);

    // reset
    #(HALF_PERIOD) rst_n = 1'b0;
    model_reset();
    #(HALF_PERIOD) rst_n = 1'b1;
    check_codes("after reset");

    // every code at every address, written and read back
    for (int channel = 0; channel < 4; channel++)
      for (int code = 0; code < 32; code++) begin
        write(channel, code);
        read(channel);
      end
    for (int channel = 0; channel < 4; channel++) write(channel, 7 * channel + 3);
    for (int channel = 0; channel < 4; channel++) read(channel);

    // short, long and empty frames
    for (int channel = 0; channel < 4; channel++) begin
      write(channel, 31 - channel, 7);
      write(channel, 31 - channel, 9);
      write(channel, 31 - channel, 0);
      for (int edges = 1; edges <= 32; edges++) write(channel, edges + channel, edges);
      read(channel, 7);
      read(channel, 9);
    end

    // a complete frame after aborted and empty ones
    write(2, 9, 5);
    write(2, 9);
    read(2);
    write(3, 12);
    write(3, 21, 0);
    write(3, 22, 0);
    write(3, 23, 0);
    read(3);
    write(3, 24);
    read(3);

    // reset in the middle of a frame, after every edge count
    for (int reset_after = 0; reset_after <= 9; reset_after++) begin
      for (int channel = 0; channel < 4; channel++) write(channel, 1 + channel);
      write(reset_after % 4, 27, 8, reset_after);
      read(reset_after % 4);
    end

    // random frames
    for (int frame = 0; frame < RANDOM_FRAMES; frame++) begin
      choice = $unsigned($random(seed)) % 16;
      edges = choice < 10 ? 8 : choice < 12 ? 7 : choice < 14 ? 9 : $unsigned($random(seed)) % 12;
      reset_after = $unsigned($random(seed)) % 64 == 0 ? $unsigned($random(seed)) % 9 : -1;
      send_frame($random(seed), edges, reset_after);
      if ($unsigned($random(seed)) % 8 == 0) foreign_clocks(1 + $unsigned($random(seed)) % 10);
    end

    $display("summary: checks %0d failures %0d", checks, failures);
    $finish;
  end

endmodule
