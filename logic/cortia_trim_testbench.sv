`timescale 1ns / 1ps

module cortia_trim_testbench;

  localparam time HALF_PERIOD = 50ns;
  localparam time DATA_DELAY = 20ns;
  localparam int RANDOM_FRAMES = 3000;
  localparam int FRAME_EDGES = 16;
  localparam int HEADER_EDGES = 11;
  localparam int SAMPLE_EDGE = 10;
  localparam logic [4:0] RESET_CODE = 5'd16;
  localparam logic [3:0] RESET_SETTLE = 4'b1111;

  // register select
  localparam logic [1:0] CODE_REGISTER = 2'd0;
  localparam logic [1:0] SETTLE_REGISTER = 2'd1;
  localparam logic [1:0] STATUS_REGISTER = 2'd2;
  localparam logic [1:0] NO_REGISTER = 2'd3;

  logic rst_n = 1'b1;
  logic cs_n = 1'b1;
  logic sclk = 1'b0;
  logic sdi = 1'b0;
  logic [3:0] flags = '0;
  logic over0, over1, over2, over3;
  logic sdo;
  logic [4:0] code0, code1, code2, code3;
  logic settle0, settle1, settle2, settle3;

  assign {over3, over2, over1, over0} = flags;

  cortia_trim dut (.*);

  int checks = 0;
  int failures = 0;
  integer seed = 715517;
  integer flag_seed = 40213;

  // reference model
  logic [4:0] model_codes[4];
  logic [3:0] model_settle;
  logic [3:0] model_flags;
  logic [4:0] model_readout;
  logic [15:0] model_word;
  int model_edges;
  realtime sample_time;

  function automatic logic [4:0] model_read(logic [1:0] register, logic [1:0] channel);
    case (register)
      CODE_REGISTER: return model_codes[channel];
      SETTLE_REGISTER: return {1'b0, model_settle};
      STATUS_REGISTER: return {1'b0, model_flags};
      default: return '0;
    endcase
  endfunction

  function automatic void model_reset();
    for (int channel = 0; channel < 4; channel++) model_codes[channel] = RESET_CODE;
    model_settle = RESET_SETTLE;
    model_edges = 0;
    model_word = '0;
  endfunction

  function automatic void model_rise(logic value);
    model_edges++;
    model_word = {model_word[14:0], value};
    if (model_edges == SAMPLE_EDGE) begin
      model_flags = flags;
      sample_time = $realtime;
    end
    if (model_edges == HEADER_EDGES) model_readout = model_read(model_word[9:8], model_word[7:6]);
  endfunction

  function automatic void model_end();
    if (model_edges != FRAME_EDGES || !model_word[15]) return;
    case (model_word[14:13])
      CODE_REGISTER: model_codes[model_word[12:11]] = model_word[4:0];
      SETTLE_REGISTER: model_settle = model_word[3:0];
      default: ;
    endcase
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

  function automatic void check_outputs(string when);
    for (int channel = 0; channel < 4; channel++)
      check(code_output(channel) === model_codes[channel],
            $sformatf("%s: code%0d is %b, model %b", when, channel, code_output(channel), model_codes[channel]));
    check({settle3, settle2, settle1, settle0} === model_settle,
          $sformatf("%s: settle3..0 are %b, model %b", when, {settle3, settle2, settle1, settle0}, model_settle));
  endfunction

  // sampled as the host would, just before the rising edge
  function automatic void check_sdo();
    logic expected;
    if (model_edges < HEADER_EDGES || model_edges >= FRAME_EDGES) return;
    expected = model_readout[FRAME_EDGES - 1 - model_edges];
    check(sdo === expected, $sformatf("sdo before edge %0d of a frame %h is %b, model %b",
                                      model_edges + 1, model_word, sdo, expected));
  endfunction

  // flags
  // Every change of the flags falls between the 10 ns steps on which the host moves sclk,
  // so the flags are asynchronous to sclk and the model never races a sampling edge.
  function automatic realtime off_grid_delay(int longest_ps);
    longint now_ps = longint'($realtime * 1000.0);
    longint delay_ps = 1 + $unsigned($random(flag_seed)) % longest_ps;
    if ((now_ps + delay_ps) % 10000 == 0) delay_ps++;
    return delay_ps / 1000.0;
  endfunction

  bit flags_toggling = 0;

  always begin
    wait (flags_toggling);
    #(off_grid_delay(3000000));
    if (flags_toggling) flags = $random(flag_seed);
  end

  // the host's own steps stay on the grid
  task automatic set_flags(logic [3:0] pattern);
    realtime delay = off_grid_delay(90000);
    #(delay) flags = pattern;
    #(2 * HALF_PERIOD - delay);
  endtask

  // host
  logic [15:0] received;

  task automatic pulse_reset();
    #(DATA_DELAY) rst_n = 1'b0;
    model_reset();
    #(DATA_DELAY) rst_n = 1'b1;
  endtask

  task automatic clock_edge(logic value);
    #(DATA_DELAY) sdi = value;
    #(HALF_PERIOD - DATA_DELAY);
    check_sdo();
    received = {received[14:0], sdo};
    sclk = 1'b1;
    model_rise(value);
    #(HALF_PERIOD) sclk = 1'b0;
  endtask

  // bits go out MSB first from bit 63, and a reset_after of 0 or more resets after that many edges
  task automatic send_frame(logic [63:0] bits, int edges, int reset_after = -1);
    cs_n = 1'b0;
    model_edges = 0;
    model_word = '0;
    received = '0;
    if (reset_after == 0) pulse_reset();
    for (int edge_index = 0; edge_index < edges; edge_index++) begin
      clock_edge(bits[63 - edge_index]);
      if (edge_index + 1 == reset_after) pulse_reset();
    end
    #(HALF_PERIOD) cs_n = 1'b1;
    model_end();
    #(DATA_DELAY);
    check_outputs($sformatf("after a frame %h of %0d edges", bits[63:48], edges));
    check(sdo === 1'b0, $sformatf("sdo is %b with cs_n high", sdo));
    #(HALF_PERIOD);
  endtask

  function automatic logic [63:0] frame_bits(logic write_bit, logic [1:0] register, int channel, int data);
    return {write_bit, register, 2'(channel), 6'($random(seed)), 5'(data), 48'({$random(seed), $random(seed)})};
  endfunction

  task automatic write(logic [1:0] register, int channel, int data, int edges = FRAME_EDGES,
                       int reset_after = -1);
    send_frame(frame_bits(1'b1, register, channel, data), edges, reset_after);
  endtask

  task automatic read(logic [1:0] register, int channel, int edges = FRAME_EDGES);
    send_frame(frame_bits(1'b0, register, channel, $random(seed)), edges);
  endtask

  // a complete read whose data bits the host compares itself
  task automatic read_expect(logic [1:0] register, int channel, logic [4:0] expected, string what);
    read(register, channel);
    check(received[4:0] === expected, $sformatf("%s: read %b, expected %b", what, received[4:0], expected));
  endtask

  // the flags change from old to new at a time in a status read, measured from cs_n falling
  task automatic status_change(logic [3:0] old_flags, logic [3:0] new_flags, realtime change_delay);
    realtime change_time;
    logic [3:0] expected;
    set_flags(old_flags);
    fork
      begin
        #(change_delay) flags = new_flags;
        change_time = $realtime;
      end
      read(STATUS_REGISTER, $random(seed));
    join
    expected = change_time < sample_time ? new_flags : old_flags;
    check(received[4:0] === {1'b0, expected},
          $sformatf("flags %b changed to %b %.3f ns from the sampling edge, read %b", old_flags, new_flags,
                    change_time - sample_time, received[4:0]));
  endtask

  // sclk and sdi toggled for another device while cs_n is high
  task automatic foreign_clocks(int edges);
    for (int edge_index = 0; edge_index < edges; edge_index++) begin
      #(DATA_DELAY) sdi = $random(seed);
      #(HALF_PERIOD - DATA_DELAY) sclk = 1'b1;
      #(HALF_PERIOD) sclk = 1'b0;
    end
    #(DATA_DELAY);
    check_outputs("after foreign clocks");
    check(sdo === 1'b0, "sdo low during foreign clocks");
  endtask

  initial begin
    #(100ms);
    $fatal(1, "testbench did not finish");
  end

  initial begin
    int choice, edges, reset_after;
    realtime edge_time;

    $timeformat(-9, 3, " ns", 1);

    // reset
    #(HALF_PERIOD) rst_n = 1'b0;
    model_reset();
    #(HALF_PERIOD) rst_n = 1'b1;
    check_outputs("after reset");
    read_expect(SETTLE_REGISTER, 0, {1'b0, RESET_SETTLE}, "settle after reset");

    // every code at every address, written and read back
    for (int channel = 0; channel < 4; channel++)
      for (int code = 0; code < 32; code++) begin
        write(CODE_REGISTER, channel, code);
        read_expect(CODE_REGISTER, channel, 5'(code), $sformatf("code%0d", channel));
      end
    for (int channel = 0; channel < 4; channel++) write(CODE_REGISTER, channel, 7 * channel + 3);
    for (int channel = 0; channel < 4; channel++)
      read_expect(CODE_REGISTER, channel, 5'(7 * channel + 3), $sformatf("code%0d", channel));

    // every settle pattern, with every channel address, written and read back
    for (int pattern = 0; pattern < 16; pattern++)
      for (int channel = 0; channel < 4; channel++) begin
        write(SETTLE_REGISTER, channel, 16 + pattern);
        read_expect(SETTLE_REGISTER, 3 - channel, 5'(pattern), "settle");
      end

    // each channel's settle set and cleared alone
    for (int channel = 0; channel < 4; channel++) begin
      write(SETTLE_REGISTER, 0, 0);
      write(SETTLE_REGISTER, 0, 1 << channel);
      read_expect(SETTLE_REGISTER, channel, 5'(1 << channel), $sformatf("settle%0d alone", channel));
      write(SETTLE_REGISTER, 0, 15);
      write(SETTLE_REGISTER, 0, 15 & ~(1 << channel));
      read_expect(SETTLE_REGISTER, channel, 5'(15 & ~(1 << channel)), $sformatf("settle%0d cleared", channel));
    end

    // the status register is read-only, and the spare select holds nothing
    for (int channel = 0; channel < 4; channel++) write(CODE_REGISTER, channel, 5 + channel);
    write(SETTLE_REGISTER, 0, 4'b1010);
    for (int data = 0; data < 32; data++) begin
      write(STATUS_REGISTER, data % 4, data);
      write(NO_REGISTER, data % 4, data);
      read_expect(NO_REGISTER, data % 4, 5'b0, "spare register");
    end
    read_expect(SETTLE_REGISTER, 0, 5'b01010, "settle after status writes");

    // every flag pattern, set asynchronously between frames
    for (int pattern = 0; pattern < 16; pattern++) begin
      set_flags(pattern);
      read_expect(STATUS_REGISTER, pattern % 4, {1'b0, 4'(pattern)}, "status");
    end

    // every flag pattern changed inside a read, just before and just after the sampling edge
    edge_time = (SAMPLE_EDGE - 1) * 2 * HALF_PERIOD + HALF_PERIOD;
    for (int pattern = 0; pattern < 16; pattern++) begin
      status_change(~4'(pattern), pattern, edge_time - 1.5);
      status_change(~4'(pattern), pattern, edge_time + 1.5);
      status_change(~4'(pattern), pattern, edge_time - 2 * HALF_PERIOD + 0.25);
      status_change(~4'(pattern), pattern, edge_time + 2 * HALF_PERIOD - 0.25);
      for (int change = 0; change < 4; change++)
        status_change(~4'(pattern), pattern, off_grid_delay(FRAME_EDGES * 100000));
    end

    // short, long and empty frames to every register
    for (int channel = 0; channel < 4; channel++) begin
      write(CODE_REGISTER, channel, 31 - channel, FRAME_EDGES - 1);
      write(CODE_REGISTER, channel, 31 - channel, FRAME_EDGES + 1);
      write(CODE_REGISTER, channel, 31 - channel, 0);
      for (int edges = 1; edges <= 40; edges++) write(CODE_REGISTER, channel, edges + channel, edges);
      read(CODE_REGISTER, channel, FRAME_EDGES - 1);
      read(CODE_REGISTER, channel, FRAME_EDGES + 1);
    end
    for (int edges = 0; edges <= 40; edges++) begin
      write(SETTLE_REGISTER, 0, 15);
      write(SETTLE_REGISTER, 0, edges % 15, edges);
      read(SETTLE_REGISTER, 0, edges);
      read(STATUS_REGISTER, 0, edges);
      write(STATUS_REGISTER, 0, edges, edges);
    end

    // a complete frame after aborted and empty ones
    write(CODE_REGISTER, 2, 9, 5);
    write(CODE_REGISTER, 2, 9);
    read(CODE_REGISTER, 2);
    write(CODE_REGISTER, 3, 12);
    write(CODE_REGISTER, 3, 21, 0);
    write(SETTLE_REGISTER, 3, 2, 0);
    write(CODE_REGISTER, 3, 23, 0);
    read(CODE_REGISTER, 3);
    write(CODE_REGISTER, 3, 24);
    write(SETTLE_REGISTER, 3, 6);
    read(SETTLE_REGISTER, 3);

    // reset in the middle of a frame, after every edge count
    for (int reset_after = 0; reset_after <= FRAME_EDGES + 1; reset_after++) begin
      for (int channel = 0; channel < 4; channel++) write(CODE_REGISTER, channel, 1 + channel);
      write(SETTLE_REGISTER, 0, 0);
      write(CODE_REGISTER, reset_after % 4, 27, FRAME_EDGES, reset_after);
      read(CODE_REGISTER, reset_after % 4);
      write(SETTLE_REGISTER, 0, 0);
      write(SETTLE_REGISTER, 0, 5, FRAME_EDGES, reset_after);
      read(SETTLE_REGISTER, 0);
      set_flags(4'(reset_after));
      send_frame(frame_bits(1'b0, STATUS_REGISTER, 0, 0), FRAME_EDGES, reset_after);
      read_expect(STATUS_REGISTER, 0, {1'b0, 4'(reset_after)}, "status after a reset");
    end

    // random frames while the flags toggle
    flags_toggling = 1;
    for (int frame = 0; frame < RANDOM_FRAMES; frame++) begin
      choice = $unsigned($random(seed)) % 16;
      edges = choice < 10 ? FRAME_EDGES : choice < 12 ? FRAME_EDGES - 1 : choice < 14 ? FRAME_EDGES + 1
                                        : $unsigned($random(seed)) % 24;
      reset_after = $unsigned($random(seed)) % 64 == 0 ? $unsigned($random(seed)) % 17 : -1;
      send_frame({$random(seed), $random(seed)}, edges, reset_after);
      if ($unsigned($random(seed)) % 8 == 0) foreign_clocks(1 + $unsigned($random(seed)) % 10);
    end
    flags_toggling = 0;

    $display("summary: checks %0d failures %0d", checks, failures);
    $finish;
  end

endmodule
