// rafter_rst_sync: reset synchroniser, asynchronous assertion and synchronous release.
//
// Stages flops in a chain, all reset asynchronously by rst_ni; the chain shifts in a 1 after
// release, so rst_no rises Stages rising edges of clk_i after rst_ni rises. Two stages are
// the usual depth against metastability of an asynchronous release.
module rafter_rst_sync #(
  parameter int unsigned Stages = 2
) (
  input  logic clk_i,
  input  logic rst_ni,   // asynchronous reset, active low
  input  logic d_i,      // released value: 1, or the reset of an earlier domain
  output logic rst_no
);
  logic [Stages-1:0] sync_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sync_q <= '0;
    end else begin
      sync_q <= {sync_q[Stages-2:0], d_i};
    end
  end

  assign rst_no = sync_q[Stages-1];
endmodule
