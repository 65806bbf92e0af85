`timescale 1ns / 1ps
// Band search on the static prescaler output.
// A Gray counter clocked by ps is read in the reference domain over windows
// of 64 and 128 reference cycles, and a binary search on band with fine at
// mid-scale compares each count with 64*M (128*M), which the divider gives at
// the target frequency. The two bands that bracket the target are then both
// counted over 128 cycles and the nearer is kept. A last count at the fine
// rail on the target's side gives the fine step in counts, from which the
// integral preset and the band step in fine codes are divided out.
module kr_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        ps,
  input  logic [2:0]  m,
  input  logic [10:0] run_in,
  output logic [5:0]  band,
  output logic [6:0]  fine,
  output logic        done,
  output logic        fail,
  output logic [16:0] integral_preset,
  output logic [17:0] band_step
);

  localparam logic [7:0]  GUARD        = 8'd4;
  localparam logic [11:0] FINE_MINIMUM = 12'd4;
  // 80 fine codes, used until a search has measured the band step
  localparam logic [17:0] BAND_STEP_DEFAULT = 18'd81920;

  typedef enum logic [3:0] {
    RUN_IN, GUARD_WAIT, COUNT, CHOOSE, FINE_COUNT, DIVIDE_OFFSET, OFFSET_WAIT,
    DIVIDE_STEP, STEP_WAIT, DONE, FAILED
  } phase_t;

  typedef enum logic [2:0] {
    BINARY, BAND_ZERO, RECOUNT_FAST, RECOUNT_SLOW, FINE_RAIL
  } purpose_t;

  // ps domain
  logic [11:0] ps_binary, ps_binary_next, ps_gray;

  // reference domain
  logic [11:0] gray_meta, gray_sync, count_now, count_start, counted;

  phase_t      phase;
  purpose_t    purpose;
  logic [10:0] wait_count;
  logic [4:0]  step;
  logic        long_window;
  logic [11:0] target, target_long;
  logic        fast;

  logic        fast_valid, slow_valid, fast_long, slow_long, pick_fast, above;
  logic [5:0]  fast_band, slow_band;
  logic [11:0] fast_count, slow_count, rail_count, chosen_count;
  logic [11:0] offset_counts, step_counts, fine_counts;
  logic [27:0] numerator;
  logic        divide_start, divide_busy;
  logic [17:0] quotient;
  logic [18:0] integral_sum;

  // Gray counter on ps
  assign ps_binary_next = ps_binary + 12'd1;

  always_ff @(posedge ps or negedge rst_n) begin
    if (!rst_n) begin
      ps_binary <= '0;
      ps_gray   <= '0;
    end else begin
      ps_binary <= ps_binary_next;
      ps_gray   <= ps_binary_next ^ (ps_binary_next >> 1);
    end
  end

  // Two-flop synchroniser. Only one bit of ps_gray moves at a time, so a
  // sample taken while it changes reads the old or the new count.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= ps_gray;
      gray_sync <= gray_meta;
    end
  end

  always_comb begin
    for (int k = 0; k < 12; k++) count_now[k] = ^(gray_sync >> k);
  end

  // targets and decision
  assign target_long = {3'b000, m, 6'd0} << 1;
  assign target      = long_window ? target_long : {3'b000, m, 6'd0};
  assign counted     = count_now - count_start;
  assign fast        = counted >= target;

  // nearer of the bracketing bands, both counted over 128 cycles
  function automatic logic [11:0] distance(input logic [11:0] a, input logic [11:0] b);
    return a >= b ? a - b : b - a;
  endfunction

  assign pick_fast    = distance(fast_count, target_long) <= distance(slow_count, target_long);
  assign chosen_count = pick_fast ? fast_count : slow_count;
  assign above        = chosen_count >= target_long;

  assign fine_counts   = above ? chosen_count - rail_count : rail_count - chosen_count;
  assign offset_counts = distance(chosen_count, target_long);
  assign step_counts   = distance(fast_count, slow_count);

  // fine span of 63 codes up to the top rail, 64 down to the bottom
  always_comb begin
    if (phase == DIVIDE_OFFSET)
      numerator = above ? 28'(offset_counts) * 28'd64512 : 28'(offset_counts) << 16;
    else
      numerator = above ? 28'(step_counts) * 28'd64512 : 28'(step_counts) << 16;
  end

  assign divide_start = phase == DIVIDE_OFFSET || phase == DIVIDE_STEP;

  kr_divide divide (
    .clk, .rst_n, .start(divide_start), .numerator, .denominator(fine_counts),
    .busy(divide_busy), .quotient
  );

  assign integral_sum = above ? 19'd65536 + 19'(quotient) : 19'd65536 - 19'(quotient);

  assign done = phase == DONE;
  assign fail = phase == FAILED;

  // start a count of the given band and fine code
  task automatic begin_count(input logic [5:0] next_band, input logic [6:0] next_fine,
                             input logic next_long, input purpose_t next_purpose);
    band        <= next_band;
    fine        <= next_fine;
    long_window <= next_long;
    purpose     <= next_purpose;
    phase       <= GUARD_WAIT;
    wait_count  <= '0;
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase           <= RUN_IN;
      purpose         <= BINARY;
      wait_count      <= '0;
      step            <= 5'd16;
      long_window     <= 1'b0;
      band            <= 6'd32;
      fine            <= 7'd64;
      count_start     <= '0;
      fast_valid      <= 1'b0;
      slow_valid      <= 1'b0;
      fast_long       <= 1'b0;
      slow_long       <= 1'b0;
      fast_band       <= '0;
      slow_band       <= '0;
      fast_count      <= '0;
      slow_count      <= '0;
      rail_count      <= '0;
      integral_preset <= {7'd64, 10'd0};
      band_step       <= BAND_STEP_DEFAULT;
    end else if (!run) begin
      phase       <= RUN_IN;
      purpose     <= BINARY;
      wait_count  <= '0;
      step        <= 5'd16;
      long_window <= 1'b0;
      fast_valid  <= 1'b0;
      slow_valid  <= 1'b0;
    end else begin
      wait_count <= wait_count + 11'd1;

      unique case (phase)
        RUN_IN:
          if (wait_count + 11'd1 >= run_in) begin_count(6'd32, 7'd64, 1'b0, BINARY);

        GUARD_WAIT:
          if (wait_count + 11'd1 >= 11'(GUARD)) begin
            phase       <= COUNT;
            wait_count  <= '0;
            count_start <= count_now;
          end

        COUNT:
          if (wait_count + 11'd1 >= (long_window ? 11'd128 : 11'd64)) begin
            unique case (purpose)
              // Binary trials: four counts over 64 cycles, then two over 128.
              BINARY: begin
                if (fast && (!fast_valid || band >= fast_band)) begin
                  fast_valid <= 1'b1;
                  fast_band  <= band;
                  fast_count <= counted;
                  fast_long  <= long_window;
                end
                if (!fast && (!slow_valid || band <= slow_band)) begin
                  slow_valid <= 1'b1;
                  slow_band  <= band;
                  slow_count <= counted;
                  slow_long  <= long_window;
                end
                if (step != 5'd0) begin
                  step <= step >> 1;
                  begin_count(fast ? band + 6'(step) : band - 6'(step), 7'd64,
                              step <= 5'd2, BINARY);
                end else begin
                  phase <= CHOOSE;
                end
              end

              BAND_ZERO: begin
                if (fast) begin
                  fast_valid <= 1'b1;
                  fast_band  <= 6'd0;
                  fast_count <= counted;
                  fast_long  <= 1'b1;
                  phase      <= CHOOSE;
                end else begin
                  phase <= FAILED;
                end
              end

              RECOUNT_FAST: begin
                fast_count <= counted;
                fast_long  <= 1'b1;
                phase      <= CHOOSE;
              end

              RECOUNT_SLOW: begin
                slow_count <= counted;
                slow_long  <= 1'b1;
                phase      <= CHOOSE;
              end

              default: begin
                rail_count <= counted;
                phase      <= FINE_COUNT;
              end
            endcase
          end

        // Bracketing pair: count band 0 if every trial was slow, and recount
        // whichever of the two was counted over 64 cycles only.
        CHOOSE:
          if (!slow_valid)     phase <= FAILED;
          else if (!fast_valid) begin
            if (slow_band == 6'd1) begin_count(6'd0, 7'd64, 1'b1, BAND_ZERO);
            else                   phase <= FAILED;
          end
          else if (!fast_long) begin_count(fast_band, 7'd64, 1'b1, RECOUNT_FAST);
          else if (!slow_long) begin_count(slow_band, 7'd64, 1'b1, RECOUNT_SLOW);
          else                 begin_count(pick_fast ? fast_band : slow_band, above ? 7'd127 : 7'd0,
                                           1'b1, FINE_RAIL);

        FINE_COUNT: begin
          band <= pick_fast ? fast_band : slow_band;
          fine <= 7'd64;
          if (fine_counts[11] || fine_counts < FINE_MINIMUM) phase <= FAILED;
          else                                               phase <= DIVIDE_OFFSET;
        end

        DIVIDE_OFFSET: phase <= OFFSET_WAIT;

        OFFSET_WAIT:
          if (!divide_busy) begin
            if (integral_sum[18])              integral_preset <= '0;
            else if (integral_sum > 19'd131071) integral_preset <= '1;
            else                               integral_preset <= integral_sum[16:0];
            phase <= DIVIDE_STEP;
          end

        DIVIDE_STEP: phase <= STEP_WAIT;

        STEP_WAIT:
          if (!divide_busy) begin
            band_step <= quotient;
            phase     <= DONE;
          end

        default: ;
      endcase
    end
  end

endmodule
