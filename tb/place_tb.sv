// place_tb: the unit bench of rtl/rafter_place, rtl/rafter_dfe and rtl/rafter_lms (Verilator
// --binary; driven by tb/place_bench.py, which holds every output to model/flash2.py).
//
// The three modules run side by side, each on its own inputs: one line of the stimulus file
// (+stim=FILE) a word clock, hexadecimal fields in the order of the $fscanf below; the
// inputs are applied while the clock is low, the outputs written (+out=FILE) one line a word
// clock before its rising edge, then the edge. rst_n is the shared asynchronous reset. The
// DFE's K table (thr_q) is read through a hierarchical reference, the only internal signal
// the bench reads. The run ends at the stimulus file's end (a count of lines, no time limit).
module place_tb;
  logic clk = 1'b0;
  logic rst_n;
  // rafter_place
  logic        mode2, force2;
  logic [7:0]  settle;
  logic [15:0] lvl, h1, h2;
  logic [13:0][4:0] zero, live, trim;
  logic [6:0][15:0] view;
  logic [6:0]  view_ok;
  logic [1:0]  phase;
  logic        upd_ok, switched;
  // rafter_dfe
  logic [15:0][2:0] dword;
  logic [15:0] dh1, dh2;
  logic [6:0][15:0] dview;
  logic [6:0]  dview_ok;
  logic [15:0] dec;
  logic        dvalid;
  // rafter_lms
  logic        en, lmode2, lupd;
  logic [3:0]  shift;
  logic [15:0] ldec, wdata;
  logic [15:0][2:0] lword;
  logic [2:0]  wr;
  logic [1:0]  lphase;
  logic [15:0] lh1, lh2, llvl;

  rafter_place u_place (
    .clk_i(clk), .rst_ni(rst_n), .mode2_i(mode2), .force2_i(force2), .settle_i(settle),
    .lvl_i(lvl), .h1_i(h1), .h2_i(h2), .zero_i(zero), .live_i(live), .trim_o(trim),
    .view_o(view), .view_ok_o(view_ok), .phase_o(phase), .upd_ok_o(upd_ok),
    .switched_o(switched)
  );
  rafter_dfe u_dfe (
    .clk_i(clk), .rst_ni(rst_n), .word_i(dword), .h1_i(dh1), .h2_i(dh2), .view_i(dview),
    .view_ok_i(dview_ok), .dec_o(dec), .valid_o(dvalid)
  );
  rafter_lms u_lms (
    .clk_i(clk), .rst_ni(rst_n), .en_i(en), .shift_i(shift), .dec_i(ldec), .word_i(lword),
    .mode2_i(lmode2), .phase_i(lphase), .upd_ok_i(lupd),
    .wr_h1_i(wr[1]), .wr_h2_i(wr[2]), .wr_lvl_i(wr[0]), .wdata_i(wdata),
    .h1_o(lh1), .h2_o(lh2), .lvl_o(llvl)
  );

  string stim, outf;
  integer fi, fo, r, lines;
  initial begin
    if (!$value$plusargs("stim=%s", stim) || !$value$plusargs("out=%s", outf)) begin
      $display("error: +stim=FILE and +out=FILE are needed");
      $fatal(1);
    end
    fi = $fopen(stim, "r");
    fo = $fopen(outf, "w");
    if (fi == 0 || fo == 0) begin
      $display("error: cannot open the stimulus or the output file");
      $fatal(1);
    end
    lines = 0;
    while (!$feof(fi)) begin
      r = $fscanf(fi, "%h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h\n",
                  rst_n, mode2, force2, settle, lvl, h1, h2, zero, live,
                  dword, dh1, dh2, dview, dview_ok,
                  en, shift, ldec, lword, wr, wdata, lmode2, lphase, lupd);
      if (r != 23) break;
      #1;
      $fwrite(fo, "%h %h %h %h %h %h %h %h %h %h %h %h\n",
              trim, view, view_ok, phase, upd_ok, switched,
              dec, dvalid, u_dfe.k_use, lh1, lh2, llvl);
      #4 clk = 1'b1;
      #5 clk = 1'b0;
      lines = lines + 1;
    end
    $fclose(fo);
    $display("place_tb_lines = %0d", lines);
    $finish;
  end
endmodule
