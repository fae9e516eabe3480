// Reset test: no output or readable register of stophop_ctrl may be x or z after reset.
`timescale 1ps / 1ps

module reset_tb;

  localparam int PERIOD = 10000;
  localparam int DIV_HALF = 4950;
  localparam int WAIT_CYCLES = 4096;
  localparam int SEARCH_CYCLES = 16 * (1024 + 8);
  localparam int TIMEOUT_CYCLES = 16 * 1024;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       div;
  logic       early;
  logic [3:0] addr;
  logic [8:0] wdata;
  logic       we;

  wire [8:0] rdata;
  wire       a;
  wire [2:0] bank;
  wire       preset;
  wire       pump_en;
  wire [1:0] icp;
  wire       bup;
  wire       bdn;
  wire [7:0] bst;

  stophop_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  int unknowns = 0;
  int checks = 0;
  logic div_running = 1'b0;

  always begin
    #DIV_HALF;
    if (div_running) div = ~div;
  end

  function automatic int count_unknown(input logic [63:0] bits, input int width);
    int count = 0;
    for (int i = 0; i < width; i++)
      if (bits[i] !== 1'b0 && bits[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic check_outputs(input string where);
    int found;
    found = count_unknown({a, bank, preset, pump_en, icp, bup, bdn, bst}, 17);
    checks++;
    if (found != 0) begin
      $display("unknown output bits: %0d at %s (a=%b bank=%b preset=%b pump_en=%b icp=%b bup=%b bdn=%b bst=%b)",
               found, where, a, bank, preset, pump_en, icp, bup, bdn, bst);
      unknowns += found;
    end
  endtask

  task automatic check_registers(input string where);
    int found;
    for (int address = 0; address < 16; address++) begin
      @(negedge clk) addr = 4'(address);
      @(negedge clk);
      found = count_unknown({55'b0, rdata}, 9);
      checks++;
      if (found != 0) begin
        $display("unknown register bits: %0d at address %0d %s (rdata=%b)", found, address, where, rdata);
        unknowns += found;
      end
    end
  endtask

  task automatic write_register(input int address, input int value);
    @(negedge clk);
    addr  = 4'(address);
    wdata = 9'(value);
    we    = 1'b1;
    @(negedge clk) we = 1'b0;
  endtask

  initial begin

    // reset with every input unknown, then low, then high
    rst_n = 1'b0;
    {div, early, addr, wdata, we} = 'x;
    repeat (4) @(posedge clk);
    #1 check_outputs("reset, inputs unknown");
    {div, early, addr, wdata, we} = '0;
    repeat (4) @(posedge clk);
    #1 check_outputs("reset, inputs low");
    {div, early, addr, wdata, we} = '1;
    repeat (4) @(posedge clk);
    #1 check_outputs("reset, inputs high");
    div = 1'b0;
    div_running = 1'b1;
    {div, early, addr, wdata, we} = 'x;
    repeat (4) @(posedge clk);
    #1 check_outputs("reset, div running, inputs unknown");

    // release between clock edges with known inputs
    {early, addr, wdata, we} = '0;
    div = 1'b0;
    #3333 rst_n = 1'b1;
    for (int cycle = 0; cycle < 8; cycle++) begin
      @(posedge clk) #1 check_outputs("after release");
    end
    check_registers("after release");

    // the sequencer and the step logic from known inputs
    write_register(0, 9'b1_0110);
    for (int cycle = 0; cycle < 64; cycle++) begin
      early = cycle[0];
      @(posedge clk) #1 check_outputs("warm start");
    end
    write_register(0, 9'b0_0111);
    for (int cycle = 0; cycle < 64; cycle++) begin
      @(posedge clk) #1 check_outputs("rate step");
    end
    check_registers("after a rate step");
    write_register(0, 9'b0_1110);
    repeat (WAIT_CYCLES + 1100) @(posedge clk);
    #1 check_outputs("search");
    check_registers("during the search");

    // div runs 1% fast, so the loop never locks and the time-out starts a new search
    repeat (SEARCH_CYCLES + TIMEOUT_CYCLES) @(posedge clk);
    #1 check_outputs("lock time-out");
    check_registers("after a lock time-out");

    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  initial begin
    #500_000_000;
    $display("reset test timed out");
    $fatal(1);
  end

endmodule
