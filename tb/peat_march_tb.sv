`timescale 1ns / 1ps

// Compares every access with March C- over both backgrounds, element by element.
module peat_march_checker #(
  parameter int K_PG = 4,
  parameter int K_PU = 3
) (
  input logic       macro_clk,
  input logic       macro_ce,
  input logic       macro_we,
  input logic [4:0] macro_a,
  input logic [7:0] macro_din,
  input logic [7:0] macro_dout,
  input logic       macro_tpg,
  input logic       macro_tpu,
  input logic [2:0] macro_tcode
);

  localparam int OPERATIONS = 640;

  logic       expected_write [0:OPERATIONS-1];
  logic [4:0] expected_address [0:OPERATIONS-1];
  logic [7:0] expected_data [0:OPERATIONS-1];

  int   errors = 0;
  int   run_errors = 0;
  int   count = 0;
  int   position = 0;
  logic active = 1'b0;
  logic read_pending = 1'b0;
  logic pins_wrong = 1'b0;              // reported once a run
  logic run_pg;
  logic run_pu;

  // Errors after the first few of a run are counted without a message.
  function automatic void error(input string message);
    errors++;
    run_errors++;
    if (run_errors <= 5)
      $display("%m: %0.3f ns: %s", $realtime, message);
  endfunction

  task automatic add(input logic write, input int word, input logic [7:0] data);
    expected_write[count] = write;
    expected_address[count] = 5'(word);
    expected_data[count] = data;
    count++;
  endtask

  // REFERENCE STREAM
  // {up w0; up r0,w1; up r1,w0; down r0,w1; down r1,w0; up r0}, then again
  // on 0x55. w0 writes the background and w1 its inverse.
  task automatic begin_run(input logic pass_gate, input logic pull_up);
    logic [7:0] zero;
    int word;

    run_pg = pass_gate;
    run_pu = pull_up && !pass_gate;
    count = 0;
    position = 0;
    pins_wrong = 1'b0;
    run_errors = 0;
    for (int background = 0; background < 2; background++) begin
      zero = background ? 8'h55 : 8'h00;
      for (int element = 0; element < 6; element++)
        for (int i = 0; i < 32; i++) begin
          word = (element == 3 || element == 4) ? 31 - i : i;
          case (element)
            0: add(1'b1, word, zero);
            1: begin add(1'b0, word, zero); add(1'b1, word, ~zero); end
            2: begin add(1'b0, word, ~zero); add(1'b1, word, zero); end
            3: begin add(1'b0, word, zero); add(1'b1, word, ~zero); end
            4: begin add(1'b0, word, ~zero); add(1'b1, word, zero); end
            default: add(1'b0, word, zero);
          endcase
        end
    end
    active = 1'b1;
  endtask

  task automatic end_run();
    if (position != OPERATIONS)
      error($sformatf("%0d accesses in the run, expected %0d", position, OPERATIONS));
    active = 1'b0;
  endtask

  // ACCESS CHECK
  always @(posedge macro_clk) begin
    read_pending = 1'b0;
    if (macro_ce === 1'b1) begin
      if (!active)
        error("access outside a run");
      else if (position >= OPERATIONS)
        error("access after the last operation");
      else begin
        if (macro_we !== expected_write[position] || macro_a !== expected_address[position])
          error($sformatf("access %0d is %s at %0d, expected %s at %0d", position,
                          macro_we ? "w" : "r", macro_a,
                          expected_write[position] ? "w" : "r", expected_address[position]));
        else if (macro_we && macro_din !== expected_data[position])
          error($sformatf("access %0d writes %h at %0d, expected %h", position,
                          macro_din, macro_a, expected_data[position]));
        if (!pins_wrong && (macro_tpg !== run_pg || macro_tpu !== run_pu
                            || run_pg && macro_tcode !== 3'(K_PG)
                            || run_pu && macro_tcode !== 3'(K_PU))) begin
          error($sformatf("TPG %b, TPU %b, TCODE %0d with codes %0d and %0d", macro_tpg,
                          macro_tpu, macro_tcode, K_PG, K_PU));
          pins_wrong = 1'b1;
        end
        read_pending = !macro_we;
        position++;
      end
    end
  end

  // The controller samples DOUT at this edge, so it must be valid here.
  always @(negedge macro_clk)
    if (read_pending && (^macro_dout) === 1'bx)
      error("DOUT unknown when the controller samples it");

endmodule


// Controller, macro model and stream checker at one temperature.
module peat_march_rig #(
  parameter int TEMPERATURE = 25,
  parameter int K_PG = 4,
  parameter int K_PU = 3
) (
  input logic clk,
  input logic rst_n
);

  localparam int TIMEOUT_CYCLES = 100000;

  logic       start = 1'b0;
  logic       test_pg = 1'b0;
  logic       test_pu = 1'b0;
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
  int         errors = 0;

  peat_march dut (.*);

  peat_macro_model #(.TEMPERATURE(TEMPERATURE)) model (
    .CLK(macro_clk), .CE(macro_ce), .WE(macro_we), .A(macro_a), .DIN(macro_din),
    .DOUT(macro_dout), .TPG(macro_tpg), .TPU(macro_tpu), .TCODE(macro_tcode)
  );

  peat_march_checker #(.K_PG(K_PG), .K_PU(K_PU)) stream (.*);

  task automatic run(input logic pass_gate, input logic pull_up, output int cycles);
    stream.begin_run(pass_gate, pull_up);
    @(negedge clk);
    start = 1'b1;
    test_pg = pass_gate;
    test_pu = pull_up;
    @(negedge clk);
    start = 1'b0;
    test_pg = 1'b0;
    test_pu = 1'b0;
    cycles = 1;
    if (busy !== 1'b1) begin
      errors++;
      $display("rig: busy not asserted after start");
    end
    while (done !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    if (done !== 1'b1) begin
      errors++;
      $display("rig: no done within %0d cycles", TIMEOUT_CYCLES);
    end
    stream.end_run();
  endtask

endmodule


module peat_march_tb;

  parameter int K_PG = -1;              // from the chosen codes
  parameter int K_PU = -1;

  localparam int PASS_GATE = 0;
  localparam int PULL_UP = 1;
  localparam int COLD = 2;
  localparam int STUCK_0 = 3;
  localparam int STUCK_1 = 4;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  int   failures = 0;

  always #10 clk = !clk;

  peat_march_rig #(.TEMPERATURE(25), .K_PG(K_PG), .K_PU(K_PU)) warm (.clk, .rst_n);
  peat_march_rig #(.TEMPERATURE(-40), .K_PG(K_PG), .K_PU(K_PU)) cold (.clk, .rst_n);

  function automatic string mode_name(input logic pass_gate, input logic pull_up);
    if (pass_gate)
      return pull_up ? "both pins" : "pass-gate";
    return pull_up ? "pull-up" : "normal";
  endfunction

  // One screen run. A failing run must report its first failing address and bit.
  task automatic screen(input string name, input logic at_cold, input logic pass_gate,
                        input logic pull_up, input logic expect_pass, input int address = 0,
                        input int bit_index = 0);
    int         cycles;
    logic       pass;
    logic [4:0] fail_address;
    logic [2:0] fail_bit;
    logic       wrong;
    string      result;

    if (at_cold) begin
      cold.run(pass_gate, pull_up, cycles);
      {pass, fail_address, fail_bit} = {cold.pass, cold.fail_address, cold.fail_bit};
    end else begin
      warm.run(pass_gate, pull_up, cycles);
      {pass, fail_address, fail_bit} = {warm.pass, warm.fail_address, warm.fail_bit};
    end

    if (expect_pass)
      wrong = pass !== 1'b1;
    else
      wrong = pass !== 1'b0 || fail_address !== 5'(address) || fail_bit !== 3'(bit_index);
    if (wrong)
      failures++;
    if (pass)
      result = "pass";
    else
      result = $sformatf("fail at %0d bit %0d", fail_address, fail_bit);
    $display("%-22s %4s C %-9s %6d cycles  %-18s%s", name, at_cold ? "-40" : "25",
             mode_name(pass_gate, pull_up), cycles, result, wrong ? "WRONG" : "");
  endtask

  task automatic fault(input int kind, input int word, input int bit_index);
    warm.model.set_fault(kind, word, bit_index);
    cold.model.set_fault(kind, word, bit_index);
  endtask

  task automatic clear();
    warm.model.clear_faults();
    cold.model.clear_faults();
  endtask

  initial begin
    if (K_PG < 0 || K_PU < 0) begin
      $display("bench: codes not given");
      failures++;
    end

    repeat (4) @(negedge clk);
    rst_n = 1'b1;

    // CLEAN MEMORY
    screen("clean", 0, 0, 0, 1);
    screen("clean", 0, 1, 0, 1);
    screen("clean", 0, 0, 1, 1);
    screen("clean", 1, 0, 0, 1);

    // PASS-GATE ONLY CELL
    clear();
    fault(PASS_GATE, 12, 3);
    screen("pass-gate cell 12.3", 0, 0, 0, 1);
    screen("pass-gate cell 12.3", 0, 1, 0, 0, 12, 3);
    screen("pass-gate cell 12.3", 0, 0, 1, 1);
    screen("pass-gate cell 12.3", 0, 1, 1, 0, 12, 3);

    // PULL-UP ONLY CELL
    clear();
    fault(PULL_UP, 19, 6);
    screen("pull-up cell 19.6", 0, 0, 0, 1);
    screen("pull-up cell 19.6", 0, 1, 0, 1);
    screen("pull-up cell 19.6", 0, 0, 1, 0, 19, 6);

    // COLD ONLY CELL
    clear();
    fault(COLD, 5, 1);
    screen("cold cell 5.1", 0, 0, 0, 1);
    screen("cold cell 5.1", 1, 0, 0, 0, 5, 1);

    // MARGINAL CELL
    // Fails to write at -40 C and in both test modes, as the screen expects.
    clear();
    fault(PASS_GATE, 26, 4);
    fault(PULL_UP, 26, 4);
    fault(COLD, 26, 4);
    screen("marginal cell 26.4", 0, 0, 0, 1);
    screen("marginal cell 26.4", 0, 1, 0, 0, 26, 4);
    screen("marginal cell 26.4", 0, 0, 1, 0, 26, 4);
    screen("marginal cell 26.4", 1, 0, 0, 0, 26, 4);

    // STUCK CELLS
    clear();
    fault(STUCK_0, 31, 0);
    screen("stuck-at-0 cell 31.0", 0, 0, 0, 0, 31, 0);
    screen("stuck-at-0 cell 31.0", 0, 1, 0, 0, 31, 0);
    screen("stuck-at-0 cell 31.0", 0, 0, 1, 0, 31, 0);
    clear();
    fault(STUCK_1, 0, 7);
    screen("stuck-at-1 cell 0.7", 0, 0, 0, 0, 0, 7);
    screen("stuck-at-1 cell 0.7", 0, 1, 0, 0, 0, 7);
    screen("stuck-at-1 cell 0.7", 0, 0, 1, 0, 0, 7);

    // FIRST FAILURE
    // Word 9 fails in the first r0, ahead of word 20 in the first r1, and
    // its lowest failing bit is reported.
    clear();
    fault(STUCK_0, 20, 3);
    fault(STUCK_1, 9, 6);
    fault(STUCK_1, 9, 1);
    screen("three stuck cells", 0, 0, 0, 0, 9, 1);
    clear();

    failures += warm.errors + cold.errors;
    failures += warm.stream.errors + cold.stream.errors;
    failures += warm.model.violations + cold.model.violations;
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
