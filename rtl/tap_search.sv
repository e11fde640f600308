`timescale 1ns / 1ps

module tap_search
  import tx_pkg::*;
(
  input  logic        clk,
  input  logic        rst,
  input  logic        start,
  input  taps_t       taps,
  input  logic [15:0] fe_timeout,
  input  logic [15:0] fe_limit,
  input  logic        answer_write,
  input  logic [15:0] answer_tag,
  input  logic [15:0] answer_count,

  output logic        taps_write,
  output taps_t       taps_value,
  output logic        busy,
  output logic        done,
  output logic        fail,
  output logic        fe_req,
  output logic        fe_valid,
  output logic [15:0] fe_tag,
  output logic [15:0] best_count
);

  typedef enum logic [3:0] {IDLE, PLACE, PROPOSE, REQUEST, ANNOUNCE, WAIT, EVALUATE, ADVANCE, NEXT_AXIS, FINISH,
                            ABORT, CLOSE} state_t;
  typedef enum logic [1:0] {AXIS_POST, AXIS_PRE, AXIS_MAIN} axis_t;

  // signed working copy of the taps
  typedef struct packed {
    logic signed [3:0] pre;
    logic signed [5:0] main;
    logic signed [4:0] post;
  } point_t;

  // a candidate's taps before main takes up the change, their sizes and main after it
  typedef struct packed {
    logic signed [6:0] pre;
    logic signed [6:0] main;
    logic signed [6:0] post;
    logic signed [6:0] pre_size;
    logic signed [6:0] post_size;
    logic signed [6:0] moved;
    logic              shift;
  } placed_t;

  state_t            state;
  axis_t             axis;
  logic              second_pass, first_trial;
  logic signed [5:0] scan_value;
  point_t            best, trial, candidate;
  logic              candidate_legal;
  placed_t           placed;
  logic [15:0]       count, timer;

  function automatic point_t to_point(taps_t value);
    point_t point;
    point.pre = value.pre_neg ? -4'(value.pre) : 4'(value.pre);
    point.main = 6'(value.main);
    point.post = value.post_neg ? -5'(value.post) : 5'(value.post);
    return point;
  endfunction

  function automatic taps_t to_taps(point_t point);
    taps_t value;
    value.main = point.main[4:0];
    value.pre_neg = point.pre < 0;
    value.pre = point.pre < 0 ? 3'(-point.pre) : point.pre[2:0];
    value.post_neg = point.post < 0;
    value.post = point.post < 0 ? 4'(-point.post) : point.post[3:0];
    return value;
  endfunction

  function automatic logic signed [6:0] magnitude(logic signed [6:0] value);
    return value < 0 ? -value : value;
  endfunction

  function automatic logic [5:0] units(point_t point);
    return 6'(magnitude(7'(point.pre)) + 7'(point.main) + magnitude(7'(point.post)));
  endfunction

  function automatic logic signed [5:0] scan_first(axis_t along);
    case (along)
      AXIS_POST: return -6'sd15;
      AXIS_PRE: return -6'sd7;
      default: return 6'sd0;
    endcase
  endfunction

  function automatic logic signed [5:0] scan_last(axis_t along);
    case (along)
      AXIS_POST: return 6'sd15;
      AXIS_PRE: return 6'sd7;
      default: return 6'sd31;
    endcase
  endfunction

  // the scanned tap set to value. When pre or post changes its magnitude the
  // difference is taken from or given to main where main has room, so the scan
  // trades current between taps at the 32-unit cap. The sums are registered
  // and the pick made a cycle later, because both together take longer than a
  // word clock period at the slow corner.
  function automatic placed_t place_sums(point_t point, axis_t along, logic signed [5:0] value);
    placed_t sums;

    sums.pre = 7'(point.pre);
    sums.main = 7'(point.main);
    sums.post = 7'(point.post);

    case (along)
      AXIS_POST: sums.post = 7'(value);
      AXIS_PRE: sums.pre = 7'(value);
      default: sums.main = 7'(value);
    endcase

    sums.pre_size = magnitude(sums.pre);
    sums.post_size = magnitude(sums.post);
    sums.moved = sums.main - sums.pre_size - sums.post_size
                 + magnitude(7'(point.pre)) + magnitude(7'(point.post));
    sums.shift = along != AXIS_MAIN;
    return sums;
  endfunction

  function automatic logic [15:0] place_pick(point_t point, placed_t sums);
    logic signed [6:0] main_next;
    point_t            next;
    logic              legal;

    main_next = sums.main;
    if (sums.shift && sums.moved >= 0 && sums.moved <= 7'sd31) main_next = sums.moved;

    next.pre = sums.pre[3:0];
    next.main = main_next[5:0];
    next.post = sums.post[4:0];
    legal = sums.pre_size <= 7'sd7 && sums.post_size <= 7'sd15
            && main_next >= 0 && main_next <= 7'sd31
            && sums.pre_size + main_next + sums.post_size <= 7'(TAP_BUDGET)
            && next != point;
    return {legal, next};
  endfunction

  // best, axis and scan_value hold still through PLACE, so placed is settled in PROPOSE
  always_ff @(posedge clk) placed <= place_sums(best, axis, scan_value);

  assign {candidate_legal, candidate} = place_pick(best, placed);

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      state <= IDLE;
      axis <= AXIS_POST;
      second_pass <= 1'b0;
      first_trial <= 1'b0;
      scan_value <= '0;
      best <= '0;
      trial <= '0;
      count <= '0;
      timer <= '0;
      taps_write <= 1'b0;
      taps_value <= RESET_TAPS;
      busy <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
      fe_req <= 1'b0;
      fe_valid <= 1'b0;
      fe_tag <= '0;
      best_count <= '0;
    end else begin
      taps_write <= 1'b0;

      case (state)
        IDLE: begin
          if (start) begin
            busy <= 1'b1;
            done <= 1'b0;
            fail <= 1'b0;
            axis <= AXIS_POST;
            second_pass <= 1'b0;
            first_trial <= 1'b1;
            scan_value <= scan_first(AXIS_POST);
            best <= to_point(taps);
            trial <= to_point(taps);
            best_count <= 16'hffff;
            state <= REQUEST;
          end
        end

        PLACE: state <= PROPOSE;

        PROPOSE: begin
          if (candidate_legal) begin
            trial <= candidate;
            state <= REQUEST;
          end else begin
            state <= ADVANCE;
          end
        end

        REQUEST: begin
          taps_write <= 1'b1;
          taps_value <= to_taps(trial);
          fe_valid <= 1'b0;
          state <= ANNOUNCE;
        end

        // fe_req rises with the trial taps on the lane. Every trial gets a fresh
        // tag, so an answer to an earlier trial or search is never scored here.
        ANNOUNCE: begin
          fe_tag <= fe_tag + 16'd1;
          fe_req <= 1'b1;
          timer <= '0;
          state <= WAIT;
        end

        WAIT: begin
          if (answer_write && answer_tag == fe_tag) begin
            count <= answer_count;
            fe_valid <= 1'b1;
            fe_req <= 1'b0;
            state <= EVALUATE;
          end else if (timer >= fe_timeout) begin
            state <= ABORT;
          end else begin
            timer <= timer + 16'd1;
          end
        end

        // equal counts go to the setting with more units, the larger eye
        EVALUATE: begin
          first_trial <= 1'b0;
          if (first_trial || count < best_count || (count == best_count && units(trial) > units(best))) begin
            best <= trial;
            best_count <= count;
          end
          if (first_trial) state <= PLACE;
          else state <= ADVANCE;
        end

        ADVANCE: begin
          if (scan_value == scan_last(axis)) begin
            state <= NEXT_AXIS;
          end else begin
            scan_value <= scan_value + 6'sd1;
            state <= PLACE;
          end
        end

        NEXT_AXIS: begin
          state <= PLACE;
          case (axis)
            AXIS_POST: begin
              axis <= AXIS_PRE;
              scan_value <= scan_first(AXIS_PRE);
            end
            AXIS_PRE: begin
              axis <= AXIS_MAIN;
              scan_value <= scan_first(AXIS_MAIN);
            end
            default: begin
              axis <= AXIS_POST;
              scan_value <= scan_first(AXIS_POST);
              second_pass <= 1'b1;
              if (second_pass) state <= FINISH;
            end
          endcase
        end

        FINISH: begin
          if (best_count > fe_limit) begin
            state <= ABORT;
          end else begin
            taps_write <= 1'b1;
            taps_value <= to_taps(best);
            state <= CLOSE;
          end
        end

        ABORT: begin
          taps_write <= 1'b1;
          taps_value <= RESET_TAPS;
          fe_req <= 1'b0;
          fail <= 1'b1;
          state <= CLOSE;
        end

        // busy stays high while the last tap write lands
        CLOSE: begin
          busy <= 1'b0;
          done <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
