`timescale 1ns / 1ps

module cortia_trim (
    input  logic       rst_n,
    input  logic       cs_n,
    input  logic       sclk,
    input  logic       sdi,
    output logic       sdo,
    output logic [4:0] code0,
    output logic [4:0] code1,
    output logic [4:0] code2,
    output logic [4:0] code3
);

  localparam logic [4:0] RESET_CODE = 5'd16;
  localparam logic [3:0] FRAME_EDGES = 4'd8;
  localparam logic [3:0] ADDRESS_EDGES = 4'd3;

  logic       frame_mark;
  logic       seen_mark;
  logic [3:0] count;
  logic [7:0] shift;
  logic [4:0] readout;
  logic [4:0] codes[4];
  logic       apply;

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
        count <= 4'd1;
        shift <= {7'b0, sdi};
      end else begin
        if (count <= FRAME_EDGES) count <= count + 4'd1;
        shift <= {shift[6:0], sdi};
      end
    end

  // shift out on the falling edge
  always_ff @(negedge sclk or negedge rst_n)
    if (!rst_n) readout <= '0;
    else if (!cs_n) begin
      if (count == ADDRESS_EDGES) readout <= codes[shift[1:0]];
      else readout <= {readout[3:0], 1'b0};
    end

  assign sdo = readout[4] & ~cs_n;

  // apply on the rising edge of cs_n
  // A frame without an sclk edge still holds the last frame's count, so the marks are
  // compared too. They are unlike until the first edge of a frame.
  assign apply = seen_mark == frame_mark && count == FRAME_EDGES && shift[7];

  for (genvar channel = 0; channel < 4; channel++) begin : channels
    always_ff @(posedge cs_n or negedge rst_n)
      if (!rst_n) codes[channel] <= RESET_CODE;
      else if (apply && shift[6:5] == channel) codes[channel] <= shift[4:0];
  end

  assign code0 = codes[0];
  assign code1 = codes[1];
  assign code2 = codes[2];
  assign code3 = codes[3];

endmodule
