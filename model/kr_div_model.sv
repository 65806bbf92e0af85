`timescale 1ns / 1fs
// Behavioural divider: swallow and program counters over N = 4M + S DCO
// periods, with the NOR and static prescalers. M, S and the prescaler choice
// are taken only at a terminal count, and the NOR counter starts there too.
// nor_ok is high while the NOR counter runs in step and has always agreed;
// nor_fault makes it disagree.
module kr_div_model (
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

  logic [4:0] count;
  logic [1:0] ps_count;
  logic       nor_running;
  logic       nor_cycled;
  logic       nor_bad;

  always @(posedge ck or posedge rst) begin
    if (rst) begin
      count       <= 5'd0;
      n_loaded    <= 4 * m + s;
      div         <= 1'b0;
      use_nor     <= 1'b0;
      at_tc       <= 1'b0;
      nor_running <= 1'b0;
      nor_cycled  <= 1'b0;
      nor_bad     <= 1'b0;
    end else begin
      at_tc <= 1'b0;

      // terminal count
      if (count == n_loaded - 5'd1) begin
        count       <= 5'd0;
        at_tc       <= 1'b1;
        div         <= 1'b1;
        n_loaded    <= 4 * m + s;
        use_nor     <= sel_nor && nor_running;
        nor_running <= run_nor;
        nor_cycled  <= run_nor && nor_running;
      end else begin
        count <= count + 5'd1;
        if (count + 5'd1 >= n_loaded / 2) div <= 1'b0;
      end

      // NOR counter stop and agreement
      if (!run_nor) begin
        nor_running <= 1'b0;
        nor_cycled  <= 1'b0;
        nor_bad     <= 1'b0;
      end else if (nor_running && nor_fault) begin
        nor_bad <= 1'b1;
      end
    end
  end

  assign nor_ok = nor_cycled && !nor_bad;

  // static prescaler output, for the frequency counter
  always @(posedge ck or posedge rst) begin
    if (rst) begin
      ps_count <= 2'd0;
      ps       <= 1'b0;
    end else begin
      ps_count <= ps_count + 2'd1;
      ps       <= ps_count[1];
    end
  end

endmodule
