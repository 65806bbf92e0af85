`timescale 1ns / 1ps
// Register block of kr_ctrl, synchronous to ref_clk.
// Writes take effect at the next rising edge and rdata is registered, so a
// read returns the register at addr one cycle later. A DIV write outside the
// five legal (M, S) pairs and any write to CODE change nothing and set the
// sticky REFUSED flag in STATUS. A legal DIV write that changes N pulses
// div_changed, which restarts a running loop.
module kr_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        wr_en,
  input  logic [2:0]  addr,
  input  logic [7:0]  wdata,
  output logic [7:0]  rdata,

  output logic        enable,
  output logic        nor_allow,
  output logic        preset,
  output logic [2:0]  div_m,
  output logic [2:0]  div_s,
  output logic [5:0]  band_preset,
  output logic [6:0]  fine_preset,
  output logic [2:0]  lock_code,
  output logic [2:0]  window_code,
  output logic [1:0]  settle_code,
  output logic [2:0]  nor_low,
  output logic [2:0]  nor_high,
  output logic        nor_fail_clear,
  output logic        div_changed,

  input  logic        lock,
  input  logic        ref_lost,
  input  logic        nor_active,
  input  logic        cal_fail,
  input  logic        nor_fail,
  input  logic        ring_on,
  input  logic [5:0]  band,
  input  logic [6:0]  fine,
  input  logic [15:0] integral,
  input  logic [7:0]  loop_gain,
  input  logic [7:0]  band_step,
  input  logic [3:0]  seq_state
);

  localparam logic [2:0] ADDR_CTRL   = 3'd0;
  localparam logic [2:0] ADDR_DIV    = 3'd1;
  localparam logic [2:0] ADDR_BAND   = 3'd2;
  localparam logic [2:0] ADDR_FINE   = 3'd3;
  localparam logic [2:0] ADDR_TIMING = 3'd4;
  localparam logic [2:0] ADDR_NORWIN = 3'd5;
  localparam logic [2:0] ADDR_STATUS = 3'd6;
  localparam logic [2:0] ADDR_CODE   = 3'd7;

  logic [2:0] read_select;
  logic       refused;
  logic       ref_lost_seen;
  logic       div_legal;
  logic [7:0] code;
  logic [7:0] read_value;

  // legal divider pairs
  always_comb begin
    unique case ({wdata[5:3], wdata[2:0]})
      {3'd3, 3'd0}, {3'd3, 3'd1}, {3'd3, 3'd2}, {3'd3, 3'd3}, {3'd4, 3'd0}:
        div_legal = 1'b1;
      default:
        div_legal = 1'b0;
    endcase
  end

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable      <= 1'b0;
      nor_allow   <= 1'b0;
      preset      <= 1'b0;
      read_select <= 3'd0;
      div_m       <= 3'd4;
      div_s       <= 3'd0;
      band_preset <= 6'd32;
      fine_preset <= 7'd64;
      lock_code   <= 3'd3;
      window_code <= 3'd4;
      settle_code <= 2'd3;
      nor_low     <= 3'd0;
      nor_high    <= 3'd4;
      refused     <= 1'b0;
    end else if (wr_en) begin
      unique case (addr)
        ADDR_CTRL: begin
          enable      <= wdata[0];
          nor_allow   <= wdata[1];
          preset      <= wdata[2];
          read_select <= wdata[6:4];
        end
        ADDR_DIV: begin
          if (div_legal) begin
            div_m <= wdata[5:3];
            div_s <= wdata[2:0];
          end else begin
            refused <= 1'b1;
          end
        end
        ADDR_BAND:   band_preset <= wdata[5:0];
        ADDR_FINE:   fine_preset <= wdata[6:0];
        ADDR_TIMING: begin
          lock_code   <= wdata[2:0];
          window_code <= wdata[5:3];
          settle_code <= wdata[7:6];
        end
        ADDR_NORWIN: begin
          nor_low  <= wdata[2:0];
          nor_high <= wdata[6:4];
        end
        ADDR_STATUS: begin
          if (wdata[4]) refused <= 1'b0;
        end
        ADDR_CODE:   refused <= 1'b1;
      endcase
    end
  end

  assign nor_fail_clear = wr_en && addr == ADDR_STATUS && wdata[5];
  assign div_changed    = wr_en && addr == ADDR_DIV && div_legal &&
                          {wdata[5:3], wdata[2:0]} != {div_m, div_s};

  // sticky reference loss, cleared by writing 1
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                                        ref_lost_seen <= 1'b0;
    else if (ref_lost)                                 ref_lost_seen <= 1'b1;
    else if (wr_en && addr == ADDR_STATUS && wdata[1]) ref_lost_seen <= 1'b0;
  end

  // code readback
  always_comb begin
    unique case (read_select)
      3'd0:    code = {2'b00, band};
      3'd1:    code = {1'b0, fine};
      3'd2:    code = integral[15:8];
      3'd3:    code = integral[7:0];
      3'd4:    code = loop_gain;
      3'd5:    code = {4'b0000, seq_state};
      3'd6:    code = band_step;
      default: code = 8'h00;
    endcase
  end

  always_comb begin
    unique case (addr)
      ADDR_CTRL:   read_value = {1'b0, read_select, 1'b0, preset, nor_allow, enable};
      ADDR_DIV:    read_value = {2'b00, div_m, div_s};
      ADDR_BAND:   read_value = {2'b00, band_preset};
      ADDR_FINE:   read_value = {1'b0, fine_preset};
      ADDR_TIMING: read_value = {settle_code, window_code, lock_code};
      ADDR_NORWIN: read_value = {1'b0, nor_high, 1'b0, nor_low};
      ADDR_STATUS: read_value = {1'b0, ring_on, nor_fail, refused, cal_fail, nor_active, ref_lost_seen, lock};
      default:     read_value = code;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rdata <= 8'h00;
    else        rdata <= read_value;
  end

endmodule
