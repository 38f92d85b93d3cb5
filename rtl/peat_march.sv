// March C- controller that runs the PEAT write screen.
module peat_march #(
  parameter int K_PG = 4,               // pass-gate test code
  parameter int K_PU = 3,               // pull-up test code
  parameter int TEST_HALF_CYCLES = 50,  // 1 us at 50 MHz
  parameter int SETTLE_CYCLES = 350     // 7 us at 50 MHz
) (
  input  logic       clk,
  input  logic       rst_n,

  // RUN CONTROL
  input  logic       start,
  input  logic       test_pg,
  input  logic       test_pu,
  output logic       busy,
  output logic       done,
  output logic       pass,
  output logic [4:0] fail_address,
  output logic [2:0] fail_bit,

  // MACRO PINS
  output logic       macro_clk,
  output logic       macro_ce,
  output logic       macro_we,
  output logic [4:0] macro_a,
  output logic [7:0] macro_din,
  input  logic [7:0] macro_dout,
  output logic       macro_tpg,
  output logic       macro_tpu,
  output logic [2:0] macro_tcode
);

  localparam int TIMER_BITS = $clog2(SETTLE_CYCLES + 1);

  typedef enum logic [1:0] {IDLE, SETTLE, RUN, LEAVE} state_t;

  state_t                state;
  logic                  mode_pg;
  logic                  mode_pu;
  logic [TIMER_BITS-1:0] timer;
  logic [TIMER_BITS-1:0] settle_limit;
  logic [TIMER_BITS-1:0] half_limit;

  // next operation
  logic       background;               // 0: 0x00, 1: 0x55
  logic [2:0] element;
  logic [4:0] address;
  logic       second;                   // write of a read-write element
  logic       finished;

  logic       op_write;
  logic [7:0] op_data;
  logic       down;
  logic       last_address;
  logic       next_background;
  logic [2:0] next_element;
  logic [4:0] next_address;
  logic       next_second;
  logic       next_finished;
  logic [7:0] mismatch;

  // OPERATION DECODE
  always_comb begin
    logic invert;

    down = (element == 3'd3) || (element == 3'd4);
    op_write = (element == 3'd0) || second;
    if (op_write)
      invert = (element == 3'd1) || (element == 3'd3);
    else
      invert = (element == 3'd2) || (element == 3'd4);
    op_data = {8{invert}} ^ (background ? 8'h55 : 8'h00);
  end

  // ADDRESS ORDER
  always_comb begin
    logic next_down;
    logic word_done;

    word_done = (element == 3'd0) || (element == 3'd5) || second;
    last_address = down ? (address == 5'd0) : (address == 5'd31);
    next_down = (element == 3'd2) || (element == 3'd3);
    next_background = background;
    next_element = element;
    next_address = address;
    next_second = 1'b0;
    next_finished = 1'b0;

    if (!word_done)
      next_second = 1'b1;
    else if (!last_address)
      next_address = down ? address - 5'd1 : address + 5'd1;
    else if (element != 3'd5) begin
      next_element = element + 3'd1;
      next_address = next_down ? 5'd31 : 5'd0;
    end else if (!background) begin
      next_background = 1'b1;
      next_element = 3'd0;
      next_address = 5'd0;
    end else
      next_finished = 1'b1;
  end

  assign settle_limit = (mode_pg || mode_pu) ? TIMER_BITS'(SETTLE_CYCLES - 1) : '0;
  assign half_limit = (mode_pg || mode_pu) ? TIMER_BITS'(TEST_HALF_CYCLES - 1) : '0;
  assign mismatch = macro_dout ^ macro_din;

  function automatic logic [2:0] lowest_bit(input logic [7:0] bits);
    lowest_bit = 3'd0;
    for (int i = 7; i >= 0; i--)
      if (bits[i])
        lowest_bit = 3'(i);
  endfunction

  // SEQUENCER
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state <= IDLE;
      mode_pg <= 1'b0;
      mode_pu <= 1'b0;
      timer <= '0;
      background <= 1'b0;
      element <= 3'd0;
      address <= 5'd0;
      second <= 1'b0;
      finished <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
      pass <= 1'b0;
      fail_address <= 5'd0;
      fail_bit <= 3'd0;
      macro_clk <= 1'b0;
      macro_ce <= 1'b0;
      macro_we <= 1'b0;
      macro_a <= 5'd0;
      macro_din <= 8'h00;
      macro_tpg <= 1'b0;
      macro_tpu <= 1'b0;
      macro_tcode <= 3'd0;
    end else begin
      case (state)
        IDLE:
          if (start) begin
            mode_pg <= test_pg;
            mode_pu <= test_pu && !test_pg;
            macro_tcode <= test_pg ? 3'(K_PG) : test_pu ? 3'(K_PU) : 3'd0;
            background <= 1'b0;
            element <= 3'd0;
            address <= 5'd0;
            second <= 1'b0;
            finished <= 1'b0;
            timer <= '0;
            busy <= 1'b1;
            done <= 1'b0;
            pass <= 1'b1;
            fail_address <= 5'd0;
            fail_bit <= 3'd0;
            state <= SETTLE;
          end

        // The code is set one cycle ahead of TPG or TPU, so it is static
        // when the mode is entered.
        SETTLE: begin
          macro_tpg <= mode_pg;
          macro_tpu <= mode_pu;
          if (timer == settle_limit) begin
            timer <= '0;
            macro_ce <= 1'b1;
            macro_we <= op_write;
            macro_a <= address;
            macro_din <= op_data;
            background <= next_background;
            element <= next_element;
            address <= next_address;
            second <= next_second;
            finished <= next_finished;
            state <= RUN;
          end else
            timer <= timer + 1'b1;
        end

        // Inputs change with the falling edge of the macro clock, half a
        // period away from the rising edge that samples them. DOUT of a read
        // is compared at the following falling edge against DIN, which holds
        // the expected word on reads.
        RUN:
          if (timer == half_limit) begin
            timer <= '0;
            macro_clk <= !macro_clk;
            if (macro_clk) begin
              if (!macro_we && pass && mismatch != 8'h00) begin
                pass <= 1'b0;
                fail_address <= macro_a;
                fail_bit <= lowest_bit(mismatch);
              end

              if (finished) begin
                macro_ce <= 1'b0;
                macro_we <= 1'b0;
                state <= LEAVE;
              end else begin
                macro_we <= op_write;
                macro_a <= address;
                macro_din <= op_data;
                background <= next_background;
                element <= next_element;
                address <= next_address;
                second <= next_second;
                finished <= next_finished;
              end
            end
          end else
            timer <= timer + 1'b1;

        LEAVE: begin
          macro_tpg <= 1'b0;
          macro_tpu <= 1'b0;
          busy <= 1'b0;
          done <= 1'b1;
          state <= IDLE;
        end

        default:
          state <= IDLE;
      endcase
    end
  end

endmodule
