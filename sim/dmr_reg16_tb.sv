`timescale 1ns / 1ps

module dmr_reg16_tb;

  typedef enum {equal, unequal, independent} pairing_t;
  typedef enum {together, lone_a, lone_b, skew_a, skew_b, pulse_a, pulse_b} edges_t;

  logic clk_a = 1'b0;
  logic clk_b = 1'b0;
  logic rst_n_a = 1'b0;
  logic rst_n_b = 1'b0;
  logic we_a = 1'b0;
  logic we_b = 1'b0;
  logic [15:0] d_a = '0;
  logic [15:0] d_b = '0;
  wire [15:0] q_a;
  wire [15:0] q_b;

  dmr_reg16 dut (
    .clk_a(clk_a),
    .clk_b(clk_b),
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
  logic clk_c = 1'b0;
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
  edges_t edges = together;
  int write_percent = 50;
  int reset_percent = 0;
  int split_percent = 0;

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

  // every copy whose clock rises samples its D input before any copy moves
  function automatic void drive_clocks(logic level_a, logic level_b);
    logic level_c = level_a == level_b ? level_a : clk_c;
    logic rise_a = level_a && !clk_a;
    logic rise_b = level_b && !clk_b;
    logic rise_c = level_c && !clk_c;

    clk_a = level_a;
    clk_b = level_b;
    clk_c = level_c;
    if (rise_a)
      copy_a = next_a;
    if (rise_b)
      copy_b = next_b;
    if (rise_c)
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

  function automatic edges_t random_edges();
    if (!chance(split_percent))
      return together;
    case (random_word() % 6)
      0: return lone_a;
      1: return lone_b;
      2: return skew_a;
      3: return skew_b;
      4: return pulse_a;
      default: return pulse_b;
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

  task automatic launch(input logic write_a, input logic write_b, input logic [15:0] data_a, input logic [15:0] data_b);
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
  endtask

  // resets move a quarter period after the rising edge, away from every clock edge
  task automatic move_resets();
    rst_n_a = next_rst_n_a;
    rst_n_b = next_rst_n_b;
    settle();
  endtask

  // one cycle, from the falling edge to the next
  task automatic step(input logic write_a, input logic write_b, input logic [15:0] data_a, input logic [15:0] data_b);
    logic lead_a = !(edges inside {lone_b, skew_b});
    logic lead_b = !(edges inside {lone_a, skew_a});

    // a low pulse takes inputs launched while both clocks are high into its own copy only
    if (edges inside {pulse_a, pulse_b}) begin
      #(period_ns / 2);
      drive_clocks(1'b1, 1'b1);
      #(period_ns / 8);
      launch(write_a, write_b, data_a, data_b);
      #(period_ns / 8);
      move_resets();
      #(period_ns / 16);
      drive_clocks(edges == pulse_b, edges == pulse_a);
      #(period_ns / 16);
      drive_clocks(1'b1, 1'b1);
      #(period_ns / 8);
    end else begin
      launch(write_a, write_b, data_a, data_b);
      #(period_ns / 2);
      drive_clocks(lead_a, lead_b);
      #(period_ns / 8);
      if (edges inside {skew_a, skew_b})
        drive_clocks(1'b1, 1'b1);
      #(period_ns / 8);
      move_resets();
      #(period_ns / 4);
    end

    cycles++;
    check();
    drive_clocks(1'b0, 1'b0);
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
      edges = random_edges();
      random_step();
    end
    edges = together;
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

  // both copies take the new word ahead of the first lone edge, so copy c decides between a and b there.
  // after a lone edge on each clock copy c still holds the old word and only the a-b term of each voter decides
  task automatic lone_edges(logic [15:0] old_word, logic [15:0] new_word);
    write(old_word);
    edges = lone_a;
    write(new_word);
    edges = lone_b;
    write(new_word);
    edges = together;
    hold(1);

    write(old_word);
    edges = lone_b;
    write(new_word);
    edges = lone_a;
    write(new_word);
    edges = together;
    hold(1);
  endtask

  task automatic low_pulses(logic [15:0] old_word, logic [15:0] new_word);
    write(old_word);
    edges = pulse_a;
    write(new_word);
    edges = together;
    hold(1);

    write(old_word);
    edges = pulse_b;
    write(new_word);
    edges = together;
    hold(1);
  endtask

  task automatic clocks();
    reset_all(1'b0);
    hold(3);
    reset_all(1'b1);
    hold(1);

    lone_edges(16'h5a5a, 16'ha5a5);
    lone_edges(16'ha5a5, 16'h5a5a);
    lone_edges(16'h0ff0, 16'h3c3c);
    lone_edges(16'h3c3c, 16'h0ff0);
    low_pulses(16'h5a5a, 16'ha5a5);
    low_pulses(16'ha5a5, 16'h5a5a);
    low_pulses(16'h0ff0, 16'h3c3c);
    low_pulses(16'h3c3c, 16'h0ff0);

    split_percent = 100;
    traffic(2000, equal, equal);
    traffic(2000, unequal, equal);
    traffic(2000, equal, unequal);
    traffic(2000, independent, independent);

    split_percent = 50;
    reset_percent = 2;
    mixed(150000, 50);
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
      begin
        #(period_ns * 1e6);
        fail("watchdog: no verdict after a million cycles");
      end
    join_none

    case (test)
      "workload": workload();
      "resets": resets();
      "clocks": clocks();
      default: fail($sformatf("unknown test %s", test));
    endcase

    if (!failed) begin
      $display("FIGURE cycles %0d", cycles);
      $display("BENCH PASS");
    end
    $finish;
  end

endmodule
