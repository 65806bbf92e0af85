`timescale 1ns / 1fs
// Output multiplexer handshake: ring_ack follows sel_ring two ck edges later,
// and stays where it is while ck is stopped.
module kr_mux_model (
  input  logic ck,
  input  logic rst_n,
  input  logic sel_ring,
  output logic ring_ack
);

  logic stage;

  always @(posedge ck or negedge rst_n) begin
    if (!rst_n) begin
      stage    <= 1'b0;
      ring_ack <= 1'b0;
    end else begin
      stage    <= sel_ring;
      ring_ack <= stage;
    end
  end

endmodule
