// Frequency table of the Warpi model for the parameter file given by +params=FILE

`timescale 1fs / 1fs

module warpi_model_sweep;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic [4:0] code = 5'd0;
  real f_hz, lo_p, lo_n;
  logic div;

  warpi_model model (.clk, .rst_n, .en, .code, .f_hz, .lo_p, .lo_n, .div);

  // The model refuses a bad file with $fatal at time 0, before the first line here.
  initial begin
    #1;
    for (int i = 0; i < 32; i++) begin
      code = i;
      #1 $display("code %0d f_hz %.9e", i, f_hz);
    end
    $display("done");
    $finish(0);
  end

endmodule
