`timescale 1ns / 1ps
// Start-up and mode sequencer.
// After enable it settles the bias, starts the DCO from the preset codes,
// closes the loop with the acquisition coefficients and, at first lock, moves
// the output to the ring. With NOR mode allowed and N inside the NOR window it
// runs the NOR prescaler beside the static one for the check window and
// selects it if nor_ok held. Disable unwinds in the reverse order and keeps
// dco_en high until the mux has released the ring.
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
  input  logic        nor_ok,
  input  logic        ring_ack,
  input  logic        nor_fail_clear,
  output logic        bias_en,
  output logic        dco_en,
  output logic        div_rst,
  output logic        loop_run,
  output logic        track,
  output logic        sel_ring,
  output logic        run_nor,
  output logic        sel_nor,
  output logic        nor_fail,
  output logic [3:0]  state_code
);

  typedef enum logic [3:0] {
    IDLE      = 4'd0,
    BIAS      = 4'd1,
    START     = 4'd2,
    ACQUIRE   = 4'd3,
    RING      = 4'd4,
    FALLBACK  = 4'd5,
    NOR_CHECK = 4'd6,
    NOR_MODE  = 4'd7,
    NOR_LEAVE = 4'd8,
    STOP      = 4'd9
  } state_t;

  // The counters reset for four cycles after the ring starts, and the loop
  // closes two cycles after they are released, once the TDC holds a code
  // from a real div edge.
  localparam logic [10:0] SETTLE_FULL = 11'd64;
  localparam logic [10:0] RELEASE     = 11'd4;
  localparam logic [10:0] CLOSE       = 11'd6;
  localparam logic [10:0] NOR_START   = 11'd16;
  localparam logic [10:0] NOR_HOLD    = 11'd4;
  localparam logic [10:0] ACK_QUIET   = 11'd4;

  state_t      state, state_next;
  logic [10:0] count, count_next;
  logic        seen, seen_next;
  logic        fail_next;
  logic        track_next;
  logic [10:0] settle;
  logic [10:0] window;

  assign settle = preset ? (11'd8 << settle_code) : SETTLE_FULL;
  assign window = 11'd8 << window_code;

  always_comb begin
    state_next = state;
    count_next = count + 11'd1;
    seen_next  = seen;
    fail_next  = nor_fail;
    track_next = track;

    unique case (state)
      IDLE: begin
        count_next = '0;
        track_next = 1'b0;
        fail_next  = 1'b0;
        if (enable) state_next = BIAS;
      end

      BIAS: begin
        if (!enable) begin
          state_next = STOP;
          count_next = '0;
        end else if (count + 11'd1 >= settle) begin
          state_next = START;
          count_next = '0;
        end
      end

      START: begin
        if (!enable) begin
          state_next = STOP;
          count_next = '0;
        end else if (count + 11'd1 >= CLOSE) begin
          state_next = ACQUIRE;
          count_next = '0;
        end
      end

      ACQUIRE: begin
        if (!enable) begin
          state_next = STOP;
          count_next = '0;
        end else if (lock) begin
          state_next = RING;
          track_next = 1'b1;
        end
      end

      RING: begin
        if (!enable) begin
          state_next = STOP;
          count_next = '0;
        end else if (ring_ack) begin
          state_next = FALLBACK;
        end
      end

      FALLBACK: begin
        count_next = '0;
        seen_next  = 1'b0;
        if (!enable) state_next = STOP;
        else if (nor_allow && nor_eligible && !nor_fail) state_next = NOR_CHECK;
      end

      // The window opens when nor_ok is first seen high, which proves the NOR
      // counter ran, and it must then stay high to the end.
      NOR_CHECK: begin
        if (!enable) begin
          state_next = STOP;
          count_next = '0;
        end else if (!nor_allow || !nor_eligible) begin
          state_next = FALLBACK;
        end else if (!seen) begin
          if (nor_ok) begin
            seen_next  = 1'b1;
            count_next = '0;
          end else if (count + 11'd1 >= NOR_START) begin
            state_next = FALLBACK;
            fail_next  = 1'b1;
          end
        end else if (!nor_ok) begin
          state_next = FALLBACK;
          fail_next  = 1'b1;
        end else if (count + 11'd1 >= window) begin
          state_next = NOR_MODE;
        end
      end

      NOR_MODE: begin
        count_next = '0;
        if (!enable || !nor_allow || !nor_eligible) state_next = NOR_LEAVE;
      end

      // sel_nor is low and run_nor stays high until the counters have been
      // through a terminal count on the static prescaler.
      NOR_LEAVE: begin
        if (count + 11'd1 >= NOR_HOLD) begin
          count_next = '0;
          if (enable) state_next = FALLBACK;
          else        state_next = STOP;
        end
      end

      // Wait for the mux to release the ring before the ring stops.
      STOP: begin
        if (ring_ack) count_next = '0;
        else if (count + 11'd1 >= ACK_QUIET) state_next = IDLE;
      end

      default: state_next = IDLE;
    endcase

    if (nor_fail_clear) fail_next = 1'b0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      count      <= '0;
      seen       <= 1'b0;
      track      <= 1'b0;
      nor_fail   <= 1'b0;
      bias_en    <= 1'b0;
      dco_en     <= 1'b0;
      div_rst    <= 1'b1;
      loop_run   <= 1'b0;
      sel_ring   <= 1'b0;
      run_nor    <= 1'b0;
      sel_nor    <= 1'b0;
    end else begin
      state    <= state_next;
      count    <= count_next;
      seen     <= seen_next;
      track    <= track_next;
      nor_fail <= fail_next;

      // outputs follow the next state
      bias_en  <= state_next != IDLE;
      dco_en   <= state_next != IDLE && state_next != BIAS && !(state_next == STOP && !loop_run);
      div_rst  <= state_next == IDLE || state_next == BIAS ||
                  (state_next == START && count_next < RELEASE) ||
                  (state_next == STOP && !loop_run);
      loop_run <= state_next != IDLE && state_next != BIAS && state_next != START &&
                  !(state_next == STOP && !loop_run);
      sel_ring <= state_next == RING || state_next == FALLBACK || state_next == NOR_CHECK ||
                  state_next == NOR_MODE || state_next == NOR_LEAVE;
      run_nor  <= state_next == NOR_CHECK || state_next == NOR_MODE || state_next == NOR_LEAVE;
      sel_nor  <= state_next == NOR_MODE;
    end
  end

  assign state_code = state;

endmodule
