`timescale 1ns / 1ps

module trng_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       slow,
  output logic [4:0] trim,
  output logic       ready,
  output logic       mute
);

  localparam logic [6:0] COUNT_MAX = 7'd127;
  localparam logic [6:0] TARGET = 7'd32;
  localparam logic [6:0] READY_LOW = 7'd30;
  localparam logic [6:0] READY_HIGH = 7'd35;

  // synchroniser
  logic slow_meta;
  logic slow_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slow_meta <= 1'b0;
      slow_sync <= 1'b0;
    end else begin
      slow_meta <= slow;
      slow_sync <= slow_meta;
    end
  end

  // edge detector
  // The history follows the synchroniser for three cycles after reset release before edges count,
  // so a slow clock that is already high at release is taken as a level, not as a rising edge.
  logic [2:0] arm;
  logic       slow_last;
  logic       rise;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      arm <= 3'b000;
      slow_last <= 1'b0;
    end else begin
      arm <= {arm[1:0], 1'b1};
      slow_last <= slow_sync;
    end
  end

  assign rise = arm[2] && slow_sync && !slow_last;

  // window phase
  logic counting;
  logic second_edge;
  logic window_end;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      counting <= 1'b0;
      second_edge <= 1'b0;
    end else if (rise) begin
      counting <= 1'b1;
      second_edge <= counting && !second_edge;
    end
  end

  assign window_end = rise && counting && second_edge;

  // reference counter, saturating
  logic [6:0] count;
  logic [6:0] count_next;
  logic       count_good;

  assign count_next = (count == COUNT_MAX) ? COUNT_MAX : count + 7'd1;
  assign count_good = (count >= READY_LOW) && (count <= READY_HIGH);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= 7'd0;
    end else if (rise && (!counting || second_edge)) begin
      count <= 7'd1;
    end else if (counting) begin
      count <= count_next;
    end
  end

  // binary search, msb first
  logic [4:0] trial;
  logic       searching;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim <= 5'b10000;
      trial <= 5'b10000;
      searching <= 1'b1;
    end else if (window_end) begin
      if (searching) begin
        if (count < TARGET) begin
          trim <= (trim & ~trial) | (trial >> 1);
        end else begin
          trim <= trim | (trial >> 1);
        end
        trial <= trial >> 1;
        searching <= (trial != 5'b00001);
      end
    end
  end

  // noise mute, held from reset until the first good verification
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mute <= 1'b1;
    end else if (window_end && !searching && count_good) begin
      mute <= 1'b0;
    end
  end

  // ready flag
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ready <= 1'b0;
    end else if (counting && (count > READY_HIGH)) begin
      ready <= 1'b0;
    end else if (window_end && !searching) begin
      ready <= count_good;
    end
  end

endmodule
