`timescale 1ns / 1ps
// kr_filter in tracking, fed errors from errors.hex; writes fine and integral after each update.
module tb_filter_track;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               load = 1'b0;
  logic [16:0]        load_value;
  logic               run = 1'b0;
  logic signed [5:0]  error = '0;
  logic [9:0]         inverse_gain;
  logic [6:0]         fine;
  logic [16:0]        integral;
  logic               rail_up, rail_down, steady;

  logic [31:0] setting [2];
  logic [5:0]  errors [0:8191];
  int          count, out;

  kr_filter filter (
    .clk, .rst_n, .load, .load_value, .run, .track(1'b1), .trim(1'b0), .trim_offset(5'sd0), .hold(1'b0),
    .shift(19'sd0), .inverse_gain, .error, .fine, .integral, .rail_up, .rail_down, .steady
  );

  always #8 clk = ~clk;

  initial begin
    $readmemh("setting.hex", setting);
    $readmemh("errors.hex", errors);
    load_value   = setting[0][16:0];
    inverse_gain = setting[1][9:0];
    count        = setting[1][31:16];
    out = $fopen("filter_out.txt", "w");

    #20 rst_n = 1'b1;
    @(negedge clk) load = 1'b1;
    @(negedge clk) begin
      load = 1'b0;
      run  = 1'b1;
    end

    for (int k = 0; k < count; k++) begin
      error = $signed(errors[k]);
      @(posedge clk) #1 $fdisplay(out, "%0d %0d", fine, integral);
      @(negedge clk);
    end
    $fclose(out);
    $display("DONE %0d", count);
    $finish;
  end

endmodule
