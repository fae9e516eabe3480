// Reset-test case: the boost magnitude flops have no reset, so bst stays unknown (8 bits at every check).
module stophop_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       div,
  input  logic       early,
  input  logic [3:0] addr,
  input  logic [8:0] wdata,
  input  logic       we,
  output logic [8:0] rdata,
  output logic       a,
  output logic [2:0] bank,
  output logic       preset,
  output logic       pump_en,
  output logic [1:0] icp,
  output logic       bup,
  output logic       bdn,
  output logic [7:0] bst
);

  always_ff @(posedge clk) bst <= bst + 8'd1;

  assign rdata = '0;
  assign a = 1'b0;
  assign bank = '0;
  assign preset = 1'b1;
  assign pump_en = 1'b0;
  assign icp = 2'd1;
  assign bup = 1'b0;
  assign bdn = 1'b0;

endmodule
