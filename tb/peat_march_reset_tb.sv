`timescale 1ns / 1ps

module peat_march_reset_tb;

  localparam int OUTPUT_BITS = 32;

  // Every variable starts unknown, the clock included.
  logic       clk;
  logic       rst_n;
  logic       start;
  logic       test_pg;
  logic       test_pu;
  logic       busy;
  logic       done;
  logic       pass;
  logic [4:0] fail_address;
  logic [2:0] fail_bit;
  logic       macro_clk;
  logic       macro_ce;
  logic       macro_we;
  logic [4:0] macro_a;
  logic [7:0] macro_din;
  logic [7:0] macro_dout;
  logic       macro_tpg;
  logic       macro_tpu;
  logic [2:0] macro_tcode;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown;
  logic                   counting;
  int                     cycles;

  peat_march dut (.*);

  peat_macro_model model (
    .CLK(macro_clk), .CE(macro_ce), .WE(macro_we), .A(macro_a), .DIN(macro_din),
    .DOUT(macro_dout), .TPG(macro_tpg), .TPU(macro_tpu), .TCODE(macro_tcode)
  );

  assign outputs = {busy, done, pass, fail_address, fail_bit, macro_clk, macro_ce, macro_we,
                    macro_a, macro_din, macro_tpg, macro_tpu, macro_tcode};

  initial begin
    #25 clk = 1'b0;
    forever #10 clk = !clk;
  end

  // UNKNOWN OUTPUTS
  // Each output bit is counted once if it is X or Z in any cycle after the
  // first clock edge that samples the reset.
  always @(negedge clk)
    if (counting === 1'b1) begin
      cycles++;
      for (int i = 0; i < OUTPUT_BITS; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
          unknown[i] = 1'b1;
    end

  task automatic screen(input logic pass_gate, input logic pull_up);
    int wait_cycles;

    @(negedge clk);
    start = 1'b1;
    test_pg = pass_gate;
    test_pu = pull_up;
    @(negedge clk);
    start = 1'b0;
    wait_cycles = 0;
    while (done !== 1'b1 && wait_cycles < 70000) begin
      @(negedge clk);
      wait_cycles++;
    end
  endtask

  initial begin
    unknown = '0;
    cycles = 0;
    #70 rst_n = 1'b0;
    @(posedge clk);
    counting = 1'b1;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    start = 1'b0;
    test_pg = 1'b0;
    test_pu = 1'b0;
    repeat (5) @(negedge clk);

    screen(1'b0, 1'b0);
    screen(1'b1, 1'b0);
    screen(1'b0, 1'b1);
    repeat (5) @(negedge clk);

    $display("reset: %0d cycles checked, %0d model violations", cycles, model.violations);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
