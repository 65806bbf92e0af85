`timescale 1ns / 1fs
// Real-number divider: the 4/5 prescalers and the swallow and program counters.
// A divider cycle is S prescaler cycles of 5 ck periods and M - S of 4, so
// N = 4M + S, and div rises on the ck edge that starts it, retimed, and falls two
// ck edges later. M and S are loaded at that edge, and the mode control acts on
// the div fall, as in kr_counters: the NOR prescaler starts in step in the next
// divider cycle, the counters take it at the second div fall after sel_nor, and
// the static prescaler is restarted and taken back the same way. nor_fault makes
// the NOR counter hold one extra ck period a divider cycle, so nor_ok falls while
// both run and the ratio is N + 1 once the counters follow it.
module kr_div_model #(
  parameter real CK_TO_DIV     = 0.0,     // ns, retiming flip-flop in static mode
  parameter real CK_TO_DIV_NOR = -1.0,    // ns, in NOR mode; below 0 as in static mode
  parameter real CK_TO_PS      = 0.0,     // ns
  parameter real PATH_STATIC   = 0.0,     // ns, prescaler edge to the retiming flip-flop
  parameter real PATH_NOR      = 0.0,     // ns
  parameter real SETUP         = 0.0,     // ns
  parameter real NOR_F_MIN_HZ  = 0.0,
  parameter real NOR_F_MAX_HZ  = 1.0e12
) (
  input  logic       ck,
  input  logic       rst,
  input  logic [2:0] m,
  input  logic [2:0] s,
  input  logic       sel_nor,
  input  logic       run_nor,
  input  logic       nor_fault,
  output logic       div,
  output logic       ps,
  output logic       nor_ok,
  output logic       use_nor,
  output logic       at_tc,
  output logic [4:0] n_loaded
);

  real ck_to_div = CK_TO_DIV;
  real ck_to_div_nor = CK_TO_DIV_NOR < 0.0 ? CK_TO_DIV : CK_TO_DIV_NOR;
  real ck_to_ps = CK_TO_PS;
  real path_static = PATH_STATIC;
  real path_nor = PATH_NOR;
  real setup = SETUP;
  real nor_f_min_hz = NOR_F_MIN_HZ;
  real nor_f_max_hz = NOR_F_MAX_HZ;

  int          position;
  int          length;
  int          cycle_length;
  logic [31:0] cycle_starts;
  logic        loaded;
  logic [31:0] presc_start;
  int          reset_count;
  real         last_ck;
  real         ck_period;
  real         delay;
  logic        static_run, nor_run;
  logic        static_wanted, nor_wanted;
  logic        sel_seen;
  int          both_edges;
  logic        nor_bad;
  longint      slips = 0;

  // ck edges at which the prescaler cycles of a divider cycle begin
  function automatic logic [31:0] starts(input int divide_m, input int divide_s);
    logic [31:0] mask;
    int at;
    mask = '0;
    at = 0;
    for (int k = 0; k < divide_m; k++) begin
      if (at < 32) mask[at] = 1'b1;
      at += k < divide_s ? 5 : 4;
    end
    return mask;
  endfunction

  // A prescaler edge that misses the retiming flip-flop's setup is taken one
  // ck period later.
  function automatic real div_delay(input logic on_nor);
    real path;
    path = on_nor ? path_nor : path_static;
    if (path + setup > ck_period) begin
      slips++;
      return (on_nor ? ck_to_div_nor : ck_to_div) + ck_period;
    end
    return on_nor ? ck_to_div_nor : ck_to_div;
  endfunction

  always @(posedge ck or posedge rst) begin
    if (rst) begin
      position      <= 0;
      n_loaded      <= 5'(4 * m + s);
      length        <= 4 * int'(m) + int'(s);
      presc_start   <= starts(int'(m), int'(s));
      div           <= 1'b0;
      at_tc         <= 1'b0;
      use_nor       <= 1'b0;
      static_run    <= 1'b1;
      nor_run       <= 1'b0;
      static_wanted <= 1'b0;
      nor_wanted    <= 1'b0;
      sel_seen      <= 1'b0;
      both_edges    <= 0;
      nor_bad       <= 1'b0;
      loaded        <= 1'b0;
      last_ck       = $realtime;
      ck_period     = 1.0;

      // The counters reload on every prescaler cycle, so the static prescaler
      // keeps dividing by 5 whenever S is not 0.
      if (reset_count == 0) ps <= #(ck_to_ps) 1'b1;
      if (reset_count == 2) ps <= #(ck_to_ps) 1'b0;
      reset_count <= reset_count + 1 >= (s != 3'd0 ? 5 : 4) ? 0 : reset_count + 1;
    end else begin
      ck_period = $realtime - last_ck;
      last_ck = $realtime;
      reset_count <= 0;

      // M and S as they are at the release, which may come long after rst rose
      cycle_length = loaded ? length : 4 * int'(m) + int'(s);
      cycle_starts = loaded ? presc_start : starts(int'(m), int'(s));
      loaded <= 1'b1;
      if (!loaded) begin
        length      <= cycle_length;
        presc_start <= cycle_starts;
        n_loaded    <= 5'(cycle_length);
      end

      // terminal count: reload M and S, start a divider cycle
      if (position + 1 >= cycle_length) begin
        position    <= 0;
        n_loaded    <= 5'(4 * m + s);
        length      <= 4 * int'(m) + int'(s) + (use_nor && nor_fault ? 1 : 0);
        presc_start <= starts(int'(m), int'(s));
        at_tc       <= 1'b1;
        delay = div_delay(use_nor);
        div <= #(delay) 1'b1;
        if (static_run) ps <= #(ck_to_ps) 1'b1;
      end else begin
        position <= position + 1;
        if (position + 1 == 2) begin
          delay = use_nor ? ck_to_div_nor : ck_to_div;
          div <= #(delay) 1'b0;
        end
        if (position + 1 > 2) at_tc <= 1'b0;
        if (static_run && position + 1 < 32 && cycle_starts[position + 1])
          ps <= #(ck_to_ps) 1'b1;
        if (position + 1 >= 2 && cycle_starts[position - 1])
          ps <= #(ck_to_ps) 1'b0;
      end

      // mode control on the div fall
      if (position + 1 == 2) begin
        sel_seen <= sel_nor;
        if (nor_wanted && run_nor) nor_run <= 1'b1;
        if (static_wanted) static_run <= 1'b1;
        nor_wanted    <= run_nor && !nor_run;
        static_wanted <= use_nor && !sel_nor && !static_run;
        if (!use_nor && sel_nor && sel_seen && nor_run && static_run &&
            both_edges >= 2 && !nor_bad) begin
          use_nor <= 1'b1;
          static_run <= 1'b0;
        end else if (use_nor && !sel_nor && static_run && both_edges >= 2) begin
          use_nor <= 1'b0;
        end else if (!run_nor && !use_nor && nor_run) begin
          nor_run <= 1'b0;
        end
      end

      // agreement of the two prescalers while both run
      if (nor_run && static_run) begin
        if (both_edges < 2) both_edges <= both_edges + 1;
      end else begin
        both_edges <= 0;
      end
      if (!run_nor) nor_bad <= 1'b0;
      else if (nor_run && static_run && both_edges >= 2 && nor_fault && position + 1 >= cycle_length - 1)
        nor_bad <= 1'b1;
    end
  end

  initial reset_count = 0;

  assign nor_ok = run_nor && nor_run && (both_edges >= 2 || use_nor) && !nor_bad;

  // prescaler changes only at a terminal count
  always @(use_nor) if ($realtime > 0.0 && rst !== 1'b1) begin
    assert (at_tc === 1'b1)
      else $error("kr_div_model: prescaler changed away from a terminal count");
  end

  // the NOR prescaler divides only inside its correct range
  always @(posedge ck) if (use_nor === 1'b1 && !rst) begin
    assert (ck_period > 0.0 && 1.0e9 / ck_period >= nor_f_min_hz &&
            1.0e9 / ck_period <= nor_f_max_hz)
      else $error("kr_div_model: NOR prescaler at %0.1f MHz, outside %0.1f to %0.1f MHz",
                  1.0e3 / ck_period, nor_f_min_hz / 1.0e6, nor_f_max_hz / 1.0e6);
  end

  // a div edge that slipped a ck period
  always @(slips) begin
    assert (slips == 0)
      else $error("kr_div_model: prescaler path %0.3f ns misses the retiming setup at %0.3f ns",
                  use_nor ? path_nor : path_static, ck_period);
  end

endmodule
