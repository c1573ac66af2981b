`timescale 1ns / 1ps

module cortia_trim (
    input  logic       rst_n,
    input  logic       cs_n,
    input  logic       sclk,
    input  logic       sdi,
    input  logic       over0,
    input  logic       over1,
    input  logic       over2,
    input  logic       over3,
    output logic       sdo,
    output logic [4:0] code0,
    output logic [4:0] code1,
    output logic [4:0] code2,
    output logic [4:0] code3,
    output logic       settle0,
    output logic       settle1,
    output logic       settle2,
    output logic       settle3
);

  localparam logic [4:0] RESET_CODE = 5'd16;
  localparam logic [3:0] RESET_SETTLE = 4'b1111;
  localparam logic [4:0] FRAME_EDGES = 5'd16;
  localparam logic [4:0] HEADER_EDGES = 5'd11;

  // register select
  localparam logic [1:0] CODE_REGISTER = 2'd0;
  localparam logic [1:0] SETTLE_REGISTER = 2'd1;
  localparam logic [1:0] STATUS_REGISTER = 2'd2;

  logic        frame_mark;
  logic        seen_mark;
  logic [4:0]  count;
  logic [15:0] shift;
  logic [1:0]  read_select;
  logic [1:0]  read_channel;
  logic [4:0]  read_value;
  logic [4:0]  readout;
  logic [4:0]  codes[4];
  logic [3:0]  settle;
  logic [3:0]  over_sampled;
  logic [3:0]  status;
  logic        apply;

  // frame start
  // cs_n does not clear the count asynchronously, because the clear would race the apply at
  // the rising edge of cs_n. Each fall sets frame_mark unlike seen_mark instead, and the first
  // sclk edge that finds them unlike starts the count and the shift register again.
  always_ff @(negedge cs_n or negedge rst_n)
    if (!rst_n) frame_mark <= 1'b0;
    else frame_mark <= ~seen_mark;

  // shift in on the rising edge
  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n) begin
      seen_mark <= 1'b0;
      count <= '0;
      shift <= '0;
    end else if (!cs_n) begin
      seen_mark <= frame_mark;
      if (seen_mark != frame_mark) begin
        count <= 5'd1;
        shift <= {15'b0, sdi};
      end else begin
        if (count <= FRAME_EDGES) count <= count + 5'd1;
        shift <= {shift[14:0], sdi};
      end
    end

  // overload flag synchronizer
  // The flags are asynchronous, so they pass two flip-flops on rising edges of sclk before
  // the readout takes them. The readout loads after edge 11, when the second stage holds
  // the flags that the first stage sampled on edge 10.
  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n) begin
      over_sampled <= '0;
      status <= '0;
    end else if (!cs_n) begin
      over_sampled <= {over3, over2, over1, over0};
      status <= over_sampled;
    end

  // register read
  assign read_select = shift[9:8];
  assign read_channel = shift[7:6];

  always_comb
    case (read_select)
      CODE_REGISTER: read_value = codes[read_channel];
      SETTLE_REGISTER: read_value = {1'b0, settle};
      STATUS_REGISTER: read_value = {1'b0, status};
      default: read_value = '0;
    endcase

  // shift out on the falling edge
  always_ff @(negedge sclk or negedge rst_n)
    if (!rst_n) readout <= '0;
    else if (!cs_n) begin
      if (count == HEADER_EDGES) readout <= read_value;
      else readout <= {readout[3:0], 1'b0};
    end

  assign sdo = readout[4] & ~cs_n;

  // apply on the rising edge of cs_n
  // A frame without an sclk edge still holds the last frame's count, so the marks are
  // compared too. They are unlike until the first edge of a frame.
  assign apply = seen_mark == frame_mark && count == FRAME_EDGES && shift[15];

  for (genvar channel = 0; channel < 4; channel++) begin : channels
    always_ff @(posedge cs_n or negedge rst_n)
      if (!rst_n) codes[channel] <= RESET_CODE;
      else if (apply && shift[14:13] == CODE_REGISTER && shift[12:11] == channel)
        codes[channel] <= shift[4:0];
  end

  always_ff @(posedge cs_n or negedge rst_n)
    if (!rst_n) settle <= RESET_SETTLE;
    else if (apply && shift[14:13] == SETTLE_REGISTER) settle <= shift[3:0];

  assign code0 = codes[0];
  assign code1 = codes[1];
  assign code2 = codes[2];
  assign code3 = codes[3];

  assign settle0 = settle[0];
  assign settle1 = settle[1];
  assign settle2 = settle[2];
  assign settle3 = settle[3];

endmodule
