`timescale 1ns / 1ps

module peat_macro_model #(
  parameter int  TEMPERATURE = 25,      // C
  parameter real SETUP = 0.8,           // ns
  parameter real HOLD = 0.3,            // ns
  parameter real CLOCK_TO_OUT = 6.0,    // ns, worst corner
  parameter real NORMAL_PERIOD = 20.0,  // ns
  parameter real NORMAL_HALF = 10.0,    // ns
  parameter real TEST_HALF = 1000.0,    // ns
  parameter real TEST_SETTLE = 7000.0   // ns from TPG or TPU rising to a write
) (
  input  logic       CLK,
  input  logic       CE,
  input  logic       WE,
  input  logic [4:0] A,
  input  logic [7:0] DIN,
  output logic [7:0] DOUT,
  input  logic       TPG,
  input  logic       TPU,
  input  logic [2:0] TCODE
);

  localparam int FAULT_PASS_GATE = 0;   // fails to write in the pass-gate test
  localparam int FAULT_PULL_UP = 1;     // fails to write in the pull-up test
  localparam int FAULT_COLD = 2;        // fails to write at -40 C
  localparam int FAULT_STUCK_0 = 3;
  localparam int FAULT_STUCK_1 = 4;

  logic [7:0] memory [0:31];
  logic [7:0] fail_pass_gate [0:31];
  logic [7:0] fail_pull_up [0:31];
  logic [7:0] fail_cold [0:31];
  logic [7:0] stuck_0 [0:31];
  logic [7:0] stuck_1 [0:31];

  int  violations = 0;
  real input_time = -1.0e9;
  real rise_time = -1.0e9;
  real fall_time = -1.0e9;
  real pass_gate_time = -1.0e9;
  real pull_up_time = -1.0e9;

  // FAULTS
  task automatic clear_faults();
    for (int word = 0; word < 32; word++) begin
      fail_pass_gate[word] = 8'h00;
      fail_pull_up[word] = 8'h00;
      fail_cold[word] = 8'h00;
      stuck_0[word] = 8'h00;
      stuck_1[word] = 8'h00;
    end
  endtask

  task automatic set_fault(input int kind, input int word, input int bit_index);
    case (kind)
      FAULT_PASS_GATE: fail_pass_gate[word][bit_index] = 1'b1;
      FAULT_PULL_UP: fail_pull_up[word][bit_index] = 1'b1;
      FAULT_COLD: fail_cold[word][bit_index] = 1'b1;
      FAULT_STUCK_0: stuck_0[word][bit_index] = 1'b1;
      FAULT_STUCK_1: stuck_1[word][bit_index] = 1'b1;
      default: $fatal(1, "macro: unknown fault kind %0d", kind);
    endcase
  endtask

  function automatic logic [7:0] cell_value(input int word);
    cell_value = (memory[word] & ~stuck_0[word]) | stuck_1[word];
  endfunction

  // Power-up contents come from a fixed seed, so a cell that never writes
  // holds a defined value.
  initial begin
    int seed;

    seed = 11;
    clear_faults();
    for (int word = 0; word < 32; word++)
      memory[word] = 8'($random(seed));
    DOUT = 8'hxx;
  end

  function automatic void violation(input string message);
    violations++;
    if (violations <= 20)
      $display("%m: %0.3f ns: %s", $realtime, message);
  endfunction

  // INPUT TIMING
  always @(CE or WE or A or DIN) begin
    input_time = $realtime;
    if (CLK === 1'b1 && $realtime - rise_time < HOLD)
      violation("hold time");
  end

  always @(TPG or TPU or TCODE)
    if (CLK === 1'b1)
      violation("test pins changed while CLK is high");

  always @(TCODE)
    if (TPG === 1'b1 || TPU === 1'b1)
      violation("TCODE changed in a test mode");

  always @(posedge TPG) pass_gate_time = $realtime;
  always @(posedge TPU) pull_up_time = $realtime;

  // CLOCK
  always @(negedge CLK) begin
    if ($realtime - rise_time < NORMAL_HALF)
      violation("clock high time, normal mode");
    if ((TPG === 1'b1 || TPU === 1'b1) && $realtime - rise_time < TEST_HALF)
      violation("clock high time, test mode");
    fall_time = $realtime;
  end

  always @(posedge CLK) begin
    logic [7:0] blocked;
    logic [7:0] value;

    if ($realtime - rise_time < NORMAL_PERIOD)
      violation("clock period, normal mode");
    if ($realtime - fall_time < NORMAL_HALF)
      violation("clock low time, normal mode");
    if ((TPG === 1'b1 || TPU === 1'b1) && $realtime - fall_time < TEST_HALF)
      violation("clock low time, test mode");
    if ($realtime - input_time < SETUP)
      violation("setup time");
    // Icarus gives 1 from $isunknown on a concatenation of known bits, so the
    // reduction XOR is tested instead.
    if ((^{CE, WE, A, DIN, TPG, TPU, TCODE}) === 1'bx)
      violation($sformatf("unknown input at CLK: %b %b %b %b %b %b %b", CE, WE, A, DIN, TPG, TPU, TCODE));
    rise_time = $realtime;

    // ACCESS
    if (CE === 1'b1 && WE === 1'b1) begin
      if (TPG === 1'b1 && $realtime - pass_gate_time < TEST_SETTLE)
        violation("write too soon after TPG rose");
      if (TPG !== 1'b1 && TPU === 1'b1 && $realtime - pull_up_time < TEST_SETTLE)
        violation("write too soon after TPU rose");
      blocked = 8'h00;
      if (TPG === 1'b1)
        blocked |= fail_pass_gate[A];
      else if (TPU === 1'b1)
        blocked |= fail_pull_up[A];
      if (TEMPERATURE <= -40)
        blocked |= fail_cold[A];
      memory[A] = (DIN & ~blocked) | (memory[A] & blocked);
    end else if (CE === 1'b1 && WE === 1'b0) begin
      value = cell_value(A);
      DOUT <= 8'hxx;
      DOUT <= #(CLOCK_TO_OUT) value;
    end
  end

endmodule
