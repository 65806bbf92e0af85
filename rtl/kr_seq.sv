`timescale 1ns / 1ps
// Start-up and mode sequencer.
// After enable it settles the bias, searches the band (or takes the preset
// codes), acquires with the fast coefficients, trims the gain and qualifies
// lock with the tracking set before the output moves to the ring. With NOR
// mode allowed it then checks the NOR prescaler beside the static one and
// selects it. Lost lock, a new N and a lost reference each have their way
// back, and disable unwinds in the reverse order.
module kr_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        preset,
  input  logic        nor_allow,
  input  logic        nor_eligible,
  input  logic [1:0]  settle_code,
  input  logic [2:0]  window_code,
  input  logic        lock,
  input  logic        lock_next,
  input  logic        settled,
  input  logic        centred,
  input  logic        nor_ok,
  input  logic        ring_ack,
  input  logic        nor_fail_clear,
  input  logic        div_changed,
  input  logic        search_done,
  input  logic        search_fail,
  input  logic        trim_done,
  input  logic        trim_fail,
  input  logic        trimmed,
  input  logic        hold,
  output logic        bias_en,
  output logic        dco_en,
  output logic        div_rst,
  output logic        sel_ring,
  output logic        run_nor,
  output logic        sel_nor,
  output logic        nor_fail,
  output logic        cal_fail,
  output logic        resume,
  output logic [3:0]  state_code
);

  localparam logic [3:0] IDLE      = 4'd0;
  localparam logic [3:0] BIAS      = 4'd1;
  localparam logic [3:0] SEARCH    = 4'd2;
  localparam logic [3:0] START     = 4'd3;
  localparam logic [3:0] ACQUIRE   = 4'd4;
  localparam logic [3:0] TRIM      = 4'd5;
  localparam logic [3:0] QUALIFY   = 4'd6;
  localparam logic [3:0] RING      = 4'd7;
  localparam logic [3:0] FALLBACK  = 4'd8;
  localparam logic [3:0] NOR_CHECK = 4'd9;
  localparam logic [3:0] NOR_MODE  = 4'd10;
  localparam logic [3:0] NOR_LEAVE = 4'd11;
  localparam logic [3:0] BYPASS    = 4'd12;
  localparam logic [3:0] RECOVER   = 4'd13;
  localparam logic [3:0] FAIL      = 4'd14;
  localparam logic [3:0] STOP      = 4'd15;

  // The bias filter is bypassed for 0.95 to 1.25 us after enable, and the
  // ring is within one fine step of its settled frequency 772 ns after enable
  // at worst (schematic drift runs of runs/ring-drift.md), so the full settle
  // of 96 cycles is about twice that and ends after the bypass at every
  // corner. The counters reset for four cycles after the ring starts, and the
  // loop closes two cycles after they are released, once the TDC holds a code
  // from a real div edge.
  localparam logic [10:0] BIAS_FULL   = 11'd96;
  localparam logic [10:0] RELEASE     = 11'd4;
  localparam logic [10:0] CLOSE       = 11'd6;
  localparam logic [10:0] NOR_START   = 11'd16;
  localparam logic [10:0] NOR_HOLD    = 11'd4;
  localparam logic [10:0] ACK_QUIET   = 11'd4;
  localparam logic [10:0] ACQ_LIMIT   = 11'd1024;
  localparam logic [6:0]  UNLOCK_LIMIT = 7'd64;

  // The 1024 cycles of acquisition hold about 30 band steps of 32 cycles at
  // a rail, so a target that any band reaches locks within one attempt even
  // from a search a band or two off. We allow two more attempts for a search
  // upset by drift or a lost edge and fail calibration at the end of the
  // third. With a search of up to about 1000 cycles that is within 6400
  // cycles (100 us) of EN.
  localparam logic [1:0]  MISS_LIMIT  = 2'd3;

  // The trim takes 74 cycles. A reading outside the accepted range, or one
  // that never ends, goes back to acquisition for another reading, and the
  // third such reading of an attempt fails calibration. One reading can land
  // outside the range on a phase step or a drift burst, while a gain truly
  // outside it reads outside every time.
  localparam logic [10:0] TRIM_LIMIT  = 11'd96;
  localparam logic [1:0]  READ_LIMIT  = 2'd3;

  logic [3:0]  state, state_next;
  logic [3:0]  leave_to, leave_next;
  logic [10:0] count, count_next;
  logic [6:0]  unlocked, unlocked_next;
  logic [1:0]  misses, misses_next;
  logic [1:0]  rereads, rereads_next;
  logic        reread;
  logic        missed;
  logic        seen, seen_next;
  logic        ring, ring_next;
  logic        resume_next;
  logic        fail_next;
  logic [10:0] settle;
  logic [10:0] window;
  logic        locked_state;
  logic        restart;
  logic        give_up;

  assign settle = preset ? (11'd8 << settle_code) : BIAS_FULL;
  assign window = 11'd4 << window_code;

  assign locked_state = state == RING || state == FALLBACK || state == NOR_CHECK ||
                        state == NOR_MODE || state == NOR_LEAVE;

  // lost lock long enough to start again
  assign unlocked_next = locked_state && !lock ? unlocked + 7'd1 : 7'd0;
  assign give_up       = unlocked_next >= UNLOCK_LIMIT;
  assign restart       = div_changed || give_up;

  always_comb begin
    state_next  = state;
    leave_next  = leave_to;
    seen_next   = seen;
    ring_next   = ring;
    resume_next = resume;
    fail_next   = nor_fail;
    missed      = 1'b0;
    reread      = 1'b0;

    unique case (state)
      IDLE: begin
        ring_next   = 1'b0;
        resume_next = 1'b0;
        fail_next   = 1'b0;
        if (enable) state_next = BIAS;
      end

      BIAS: begin
        if (!enable)                 state_next = STOP;
        else if (count + 11'd1 >= settle) state_next = preset ? START : SEARCH;
      end

      SEARCH: begin
        if (!enable)          state_next = STOP;
        else if (restart)     state_next = BYPASS;
        else if (search_fail) state_next = FAIL;
        else if (search_done) state_next = START;
      end

      START: begin
        if (!enable)                     state_next = STOP;
        else if (restart)                state_next = BYPASS;
        else if (count + 11'd1 >= CLOSE) state_next = ACQUIRE;
      end

      // The trim starts from a settled loop with the phase centred and the
      // integral steady.
      ACQUIRE: begin
        if (!enable)                         state_next = STOP;
        else if (restart)                    state_next = BYPASS;
        else if (settled && trimmed)         state_next = QUALIFY;
        else if (settled && centred)         state_next = TRIM;
        else if (count + 11'd1 >= ACQ_LIMIT) begin
          state_next = BYPASS;
          missed     = 1'b1;
        end
      end

      TRIM: begin
        if (!enable)                           state_next = STOP;
        else if (restart)                      state_next = BYPASS;
        else if (trim_done && !trim_fail)      state_next = QUALIFY;
        else if (trim_done || count + 11'd1 >= TRIM_LIMIT) begin
          state_next = rereads + 2'd1 >= READ_LIMIT ? FAIL : ACQUIRE;
          reread     = 1'b1;
        end
      end

      QUALIFY: begin
        if (!enable)                         state_next = STOP;
        else if (restart)                    state_next = BYPASS;
        else if (hold)                       state_next = RECOVER;
        else if (lock)                       state_next = ring ? FALLBACK : RING;
        else if (count + 11'd1 >= ACQ_LIMIT) begin
          state_next = BYPASS;
          missed     = 1'b1;
        end
      end

      RING: begin
        if (!enable)       state_next = STOP;
        else if (restart)  state_next = BYPASS;
        else if (hold)     state_next = RECOVER;
        else if (ring_ack) state_next = FALLBACK;
      end

      FALLBACK: begin
        seen_next = 1'b0;
        if (!enable)      state_next = STOP;
        else if (restart) state_next = BYPASS;
        else if (hold)    state_next = RECOVER;
        else if (nor_allow && nor_eligible && !nor_fail && lock && lock_next)
          state_next = NOR_CHECK;
      end

      // The window opens when nor_ok is first seen high, which proves the NOR
      // counter ran, and it must then stay high to the end. The switch waits
      // for a cycle that keeps lock.
      NOR_CHECK: begin
        if (!enable)                          state_next = STOP;
        else if (restart)                     state_next = BYPASS;
        else if (hold)                        state_next = RECOVER;
        else if (!lock || !nor_allow || !nor_eligible) state_next = FALLBACK;
        else if (!seen) begin
          if (nor_ok) begin
            seen_next = 1'b1;
          end else if (count + 11'd1 >= NOR_START) begin
            state_next = FALLBACK;
            fail_next  = 1'b1;
          end
        end else if (!nor_ok) begin
          state_next = FALLBACK;
          fail_next  = 1'b1;
        end else if (count + 11'd1 >= window) begin
          state_next = lock_next ? NOR_MODE : FALLBACK;
        end
      end

      NOR_MODE: begin
        leave_next = FALLBACK;
        if (!enable)      leave_next = STOP;
        else if (restart) leave_next = BYPASS;
        if (hold)
          state_next = RECOVER;
        else if (!enable || restart || !lock || !nor_allow || !nor_eligible)
          state_next = NOR_LEAVE;
      end

      // sel_nor is low and run_nor stays high until the counters have been
      // through a terminal count on the static prescaler.
      NOR_LEAVE: begin
        if (!enable)                              leave_next = STOP;
        else if (restart && leave_to == FALLBACK) leave_next = BYPASS;
        if (hold && leave_next == FALLBACK)       state_next = RECOVER;
        else if (count + 11'd1 >= NOR_HOLD)       state_next = leave_next;
      end

      // Hand the spine back to the reference, then start again. The last
      // failed attempt waits here too, so the ring is released before FAIL
      // stops it.
      BYPASS: begin
        ring_next   = 1'b0;
        resume_next = 1'b0;
        if (!enable) state_next = STOP;
        else if (ring_ack || sel_ring) state_next = BYPASS;
        else if (count + 11'd1 >= ACK_QUIET)
          state_next = misses >= MISS_LIMIT ? FAIL : preset ? START : SEARCH;
      end

      // Reference lost: the filter restores and holds its integral. Once ref
      // is back and hold released, the counters restart and the loop
      // reacquires from the held code.
      RECOVER: begin
        resume_next = 1'b1;
        if (!enable) state_next = STOP;
        else if (!hold && count + 11'd1 >= NOR_HOLD) state_next = START;
      end

      FAIL: begin
        if (!enable)          state_next = STOP;
        else if (div_changed) state_next = BYPASS;
      end

      // Wait for the mux to release the ring before the ring stops.
      STOP: begin
        ring_next = 1'b0;
        if (!ring_ack && !sel_ring && count + 11'd1 >= ACK_QUIET) state_next = IDLE;
      end

      default: state_next = IDLE;
    endcase

    if (nor_fail_clear) fail_next = 1'b0;
    if (state_next == RING) ring_next = 1'b1;

    // attempts ended without lock since enable, the last DIV write or lock
    if (state == IDLE || div_changed || lock) misses_next = '0;
    else if (missed && misses != '1)       misses_next = misses + 2'd1;
    else                                   misses_next = misses;

    // failed trim readings since the attempt started
    if (state == IDLE || state == START) rereads_next = '0;
    else if (reread)                     rereads_next = rereads + 2'd1;
    else                                 rereads_next = rereads;

    // a fresh count in each state, and when the NOR window opens
    if (state_next != state || (state == NOR_CHECK && !seen && seen_next) ||
        (state == BYPASS && (ring_ack || sel_ring)) || (state == STOP && (ring_ack || sel_ring)))
      count_next = '0;
    else if (count != '1)
      count_next = count + 11'd1;
    else
      count_next = count;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      leave_to <= FALLBACK;
      count    <= '0;
      unlocked <= '0;
      misses   <= '0;
      rereads  <= '0;
      seen     <= 1'b0;
      ring     <= 1'b0;
      resume   <= 1'b0;
      nor_fail <= 1'b0;
      cal_fail <= 1'b0;
      bias_en  <= 1'b0;
      dco_en   <= 1'b0;
      div_rst  <= 1'b1;
      sel_ring <= 1'b0;
      run_nor  <= 1'b0;
      sel_nor  <= 1'b0;
    end else begin
      state    <= state_next;
      leave_to <= leave_next;
      count    <= count_next;
      unlocked <= give_up ? 7'd0 : unlocked_next;
      misses   <= misses_next;
      rereads  <= rereads_next;
      seen     <= seen_next;
      ring     <= ring_next;
      resume   <= resume_next;
      nor_fail <= fail_next;
      cal_fail <= state_next == FAIL;

      // outputs follow the next state
      bias_en  <= state_next != IDLE;
      dco_en   <= state_next == STOP ? dco_en
                                     : state_next != IDLE && state_next != BIAS && state_next != FAIL;
      div_rst  <= state_next == STOP ? div_rst
                                     : state_next == IDLE || state_next == BIAS || state_next == FAIL ||
                                       ((state_next == SEARCH || state_next == START) && count_next < RELEASE);
      sel_ring <= ring_next;
      run_nor  <= state_next == NOR_CHECK || state_next == NOR_MODE || state_next == NOR_LEAVE ||
                  (state_next == RECOVER && run_nor && count_next < NOR_HOLD);
      sel_nor  <= state_next == NOR_MODE;
    end
  end

  assign state_code = state;

endmodule
