// rafter_gray2bin: one code of the lane from the Gray code on its pins to binary.
//
// The flash banks' encoders (spice/therm2bin.sp) put the Gray code of each 3-bit code on the
// pins b2 b1 b0, so that a late or metastable comparator at the code's boundary moves one pin
// only and the code errs by at most one step. The logic works on binary codes
// (the DFE's thresholds, the calibration's code >= k, the LMS's error): each bit of the code
// is the parity of the Gray bits at and above it,
//   bin[2] = g[2], bin[1] = g[2] ^ g[1], bin[0] = g[2] ^ g[1] ^ g[0].
// Combinational; rafter_core puts one on each of the eight codes of code_i, before the 8:16's
// first flops (a full clk_i period from the pins: the SDC's input delay is at most 17.4 ps).
module rafter_gray2bin #(
  parameter int Width = 3
) (
  input  logic [Width-1:0] gray_i,
  output logic [Width-1:0] bin_o
);
  always_comb begin
    bin_o[Width-1] = gray_i[Width-1];
    for (int i = Width - 2; i >= 0; i--) begin
      bin_o[i] = bin_o[i+1] ^ gray_i[i];
    end
  end
endmodule
