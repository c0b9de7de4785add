// rafter_dpi: the DPI-C functions that tb/rafter_tb.sv imports, over the model's sample API
// (model/ami/rafter_sample.h).
//
// A thin layer of its own, so that the SystemVerilog types stay plain (int, real, string,
// chandle) and the C++ compiler checks every call against both headers: Verilator's
// generated Vrafter_tb__Dpi.h (the prototypes of the imports) and rafter_sample.h. The one
// conversion is the bit index of rafter_sent_bit (SV int to C long).
#include "Vrafter_tb__Dpi.h"
#include "rafter_sample.h"

extern "C" {

void *dpi_open(const char *ami, const char *channel, int seed) {
  return rafter_open(ami, channel, seed);
}
void dpi_close(void *h) { rafter_close(h); }
const char *dpi_error(void *h) {
  const char *e = rafter_error(h);
  return e ? e : "";
}
int dpi_set_trim(void *h, int index, int code) { return rafter_set_trim(h, index, code); }
int dpi_set_cal(void *h, int cal) { return rafter_set_cal(h, cal); }
int dpi_set_idle(void *h, int idle) { return rafter_set_idle(h, idle); }
int dpi_next_word(void *h, int *codes) { return rafter_next_word(h, codes); }
int dpi_latency(void *h) { return rafter_latency(h); }
int dpi_sent_bit(void *h, int n) { return rafter_sent_bit(h, static_cast<long>(n)); }
double dpi_switch_mv(void *h, int index, int code) { return rafter_switch_mv(h, index, code); }
int dpi_best_trim(void *h, int index) { return rafter_best_trim(h, index); }
int dpi_trim_reachable(void *h, int index) { return rafter_trim_reachable(h, index); }
int dpi_set_offset_mv(void *h, int index, double mv) { return rafter_set_offset_mv(h, index, mv); }
double dpi_lsb_mv(void *h) { return rafter_lsb_mv(h); }
double dpi_idle_mv(void *h) { return rafter_idle_mv(h); }
double dpi_level_mv(void *h, int index) { return rafter_level_mv(h, index); }
int dpi_ls_taps(void *h, int nwords, double *h1, double *h2, double *level) {
  return rafter_ls_taps(h, nwords, h1, h2, level);
}

}  // extern "C"
