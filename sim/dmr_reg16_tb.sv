`timescale 1ns / 1ps

module dmr_reg16_tb;

  typedef enum {equal, unequal, independent} pairing_t;

  logic clk = 1'b0;
  logic rst_n_a = 1'b0;
  logic rst_n_b = 1'b0;
  logic we_a = 1'b0;
  logic we_b = 1'b0;
  logic [15:0] d_a = '0;
  logic [15:0] d_b = '0;
  wire [15:0] q_a;
  wire [15:0] q_b;

  dmr_reg16 dut (
    .clk_a(clk),
    .clk_b(clk),
    .rst_n_a(rst_n_a),
    .rst_n_b(rst_n_b),
    .we_a(we_a),
    .we_b(we_b),
    .d_a(d_a),
    .d_b(d_b),
    .q_a(q_a),
    .q_b(q_b)
  );

  real period_ns = 5.0;
  string test = "workload";
  logic [31:0] seed = 32'h2545f491;
  int cycles = 0;
  bit failed = 1'b0;

  // reference model
  logic [15:0] copy_a = '0;
  logic [15:0] copy_b = '0;
  logic [15:0] copy_c = '0;
  logic [15:0] next_a = '0;
  logic [15:0] next_b = '0;
  logic [15:0] next_c = '0;
  logic rst_n_c = 1'b0;

  // stimulus settings
  logic next_rst_n_a = 1'b0;
  logic next_rst_n_b = 1'b0;
  pairing_t enables = equal;
  pairing_t data = equal;
  int write_percent = 50;
  int reset_percent = 0;

  function automatic logic [15:0] voted();
    return (copy_a & copy_b) | (copy_b & copy_c) | (copy_c & copy_a);
  endfunction

  function automatic void settle();
    if (rst_n_a == rst_n_b)
      rst_n_c = rst_n_a;
    if (!rst_n_a)
      copy_a = '0;
    if (!rst_n_b)
      copy_b = '0;
    if (!rst_n_c)
      copy_c = '0;
    next_a = we_a ? d_a : voted();
    next_b = we_b ? d_b : voted();
    next_c = (next_a & next_b) | ((next_a | next_b) & next_c);
  endfunction

  function automatic void clock_edge();
    if (rst_n_a)
      copy_a = next_a;
    if (rst_n_b)
      copy_b = next_b;
    if (rst_n_c)
      copy_c = next_c;
    settle();
  endfunction

  // random numbers
  function automatic logic [31:0] random_word();
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return seed;
  endfunction

  function automatic bit chance(int percent);
    return random_word() % 100 < percent;
  endfunction

  function automatic logic [15:0] random_data();
    logic [31:0] word = random_word();
    case (word[31:29])
      3'd0: return 16'h0000;
      3'd1: return 16'hffff;
      3'd2: return word[0] ? 16'h5555 : 16'haaaa;
      default: return word[15:0];
    endcase
  endfunction

  function automatic pairing_t random_pairing();
    case (random_word() % 3)
      0: return equal;
      1: return unequal;
      default: return independent;
    endcase
  endfunction

  task automatic fail(string reason);
    if (!failed)
      $display("BENCH FAIL %s", reason);
    failed = 1'b1;
    $finish;
  endtask

  task automatic check();
    logic [15:0] expected = voted();
    if (q_a !== q_b)
      fail($sformatf("cycle %0d: q_a %h and q_b %h differ", cycles, q_a, q_b));
    else if (q_a !== expected)
      fail($sformatf("cycle %0d: q_a and q_b are %h, expected %h (resets %b%b, copies %h %h %h)",
                     cycles, q_a, expected, rst_n_a, rst_n_b, copy_a, copy_b, copy_c));
  endtask

  // one cycle, from the falling edge that launches the inputs to the next
  task automatic step(input logic write_a, input logic write_b, input logic [15:0] data_a, input logic [15:0] data_b);
    logic [15:0] new_a = write_a ? data_a : voted();
    logic [15:0] new_b = write_b ? data_b : voted();
    logic [15:0] swapped = (next_a ^ next_b) & (new_a ^ new_b) & (next_a ^ new_a);

    // a bit whose two D inputs trade values races through the self-voter, so one copy takes the other's new value
    if (write_a)
      data_a ^= swapped;
    else
      data_b ^= swapped;

    we_a = write_a;
    we_b = write_b;
    d_a = data_a;
    d_b = data_b;
    settle();

    @(posedge clk);
    clock_edge();

    // resets move a quarter period after the rising edge, away from both edges
    #(period_ns / 4);
    rst_n_a = next_rst_n_a;
    rst_n_b = next_rst_n_b;
    settle();

    @(negedge clk);
    cycles++;
    check();
  endtask

  task automatic hold(int count);
    repeat (count)
      step(1'b0, 1'b0, random_data(), random_data());
  endtask

  task automatic write(logic [15:0] word);
    step(1'b1, 1'b1, word, word);
  endtask

  task automatic random_step();
    logic write_a = chance(write_percent);
    logic write_b;
    logic [15:0] data_a = random_data();
    logic [15:0] data_b;

    case (enables)
      equal: write_b = write_a;
      unequal: write_b = !write_a;
      default: write_b = chance(write_percent);
    endcase

    case (data)
      equal: data_b = data_a;
      unequal: data_b = data_a ^ (random_data() | 16'h0001 << (random_word() % 16));
      default: data_b = random_data();
    endcase

    step(write_a, write_b, data_a, data_b);
  endtask

  // never both resets at once in opposite directions, which would race through the reset voter
  task automatic random_reset();
    if (!chance(next_rst_n_a && next_rst_n_b ? reset_percent : 25))
      return;
    case ({next_rst_n_a, next_rst_n_b, 2'(random_word() % 3)})
      4'b1100: next_rst_n_a = 1'b0;
      4'b1101: next_rst_n_b = 1'b0;
      4'b1110: {next_rst_n_a, next_rst_n_b} = 2'b00;
      4'b0000: next_rst_n_a = 1'b1;
      4'b0001: next_rst_n_b = 1'b1;
      4'b0010: {next_rst_n_a, next_rst_n_b} = 2'b11;
      4'b0100, 4'b0101: next_rst_n_a = 1'b1;
      4'b0110: next_rst_n_b = 1'b0;
      4'b1000, 4'b1001: next_rst_n_b = 1'b1;
      4'b1010: next_rst_n_a = 1'b0;
      default: ;
    endcase
  endtask

  task automatic traffic(int count, pairing_t enable_pairing, pairing_t data_pairing);
    enables = enable_pairing;
    data = data_pairing;
    repeat (count) begin
      random_reset();
      random_step();
    end
  endtask

  task automatic mixed(int count, int block);
    repeat (count / block) begin
      write_percent = 10 + random_word() % 80;
      traffic(block, random_pairing(), random_pairing());
    end
  endtask

  task automatic reset_all(logic rst_n);
    next_rst_n_a = rst_n;
    next_rst_n_b = rst_n;
  endtask

  task automatic polarities();
    write(16'hffff);
    hold(2);
    write(16'h0000);
    hold(2);
    write(16'h5a5a);
    hold(2);
    write(16'ha5a5);
    hold(2);
    write(16'hffff);
    write(16'h0000);
    write(16'hffff);
  endtask

  // one copy in reset leaves two deciding copies, so no fault of theirs is outvoted
  task automatic single_resets(int count);
    next_rst_n_a = 1'b0;
    polarities();
    traffic(count, independent, independent);
    traffic(count, unequal, independent);
    next_rst_n_a = 1'b1;
    hold(2);

    next_rst_n_b = 1'b0;
    polarities();
    traffic(count, independent, independent);
    traffic(count, unequal, independent);
    next_rst_n_b = 1'b1;
    hold(2);

    // copy c stays in reset until both copies leave it
    reset_all(1'b0);
    hold(2);
    next_rst_n_a = 1'b1;
    polarities();
    traffic(count, independent, independent);
    next_rst_n_b = 1'b1;
    traffic(count, independent, independent);

    reset_all(1'b0);
    hold(2);
    next_rst_n_b = 1'b1;
    polarities();
    traffic(count, independent, independent);
    next_rst_n_a = 1'b1;
    traffic(count, independent, independent);
  endtask

  task automatic workload();
    reset_all(1'b0);
    hold(3);
    reset_all(1'b1);
    hold(1);
    polarities();

    traffic(400, equal, equal);
    traffic(400, unequal, equal);
    traffic(400, equal, unequal);
    traffic(400, independent, independent);

    reset_all(1'b0);
    hold(2);
    reset_all(1'b1);
    single_resets(400);

    reset_percent = 2;
    mixed(200000, 100);
  endtask

  task automatic resets();
    reset_all(1'b0);
    hold(3);
    reset_all(1'b1);
    hold(1);
    single_resets(2000);

    reset_percent = 20;
    mixed(200000, 50);
  endtask

  initial begin
    void'($value$plusargs("period_ns=%f", period_ns));
    void'($value$plusargs("test=%s", test));
    settle();

    fork
      forever #(period_ns / 2) clk = !clk;
      begin
        #(period_ns * 1e6);
        fail("watchdog: no verdict after a million cycles");
      end
    join_none

    case (test)
      "workload": workload();
      "resets": resets();
      default: fail($sformatf("unknown test %s", test));
    endcase

    if (!failed) begin
      $display("FIGURE cycles %0d", cycles);
      $display("BENCH PASS");
    end
    $finish;
  end

endmodule
