// rx16 logic bench on the model: the model and the logic from reset, one case a run.
`timescale 1ns/1ps
module tb_logic;
  localparam int PRBS_INJECT = 40;             // flips in the prbs case
  localparam int N_SAMPLES = 80000;            // held values recorded at most (the 4 us window: 64000)
  localparam real T_RELEASE = 20e-9;           // reset held for the first 20 ns

  logic tick = 1'b0;
  always #1 tick = ~tick;

  logic pat [0:126];
  logic lossy, rstn, txd, cal, frc, fval, clk1g, locked, flag, stb_e, stb_o, pready, pslverr;
  logic psel, penable, pwrite;
  logic [7:0] paddr;
  logic [31:0] pwdata, prdata;
  logic [6:0] pc;
  logic [1:0] pk;
  logic [8:0] c_dhe, c_dle, c_ee, c_dho, c_dlo, c_eo;
  logic [7:0] qd, qe, flip;
  int tx_index, fails;
  real t, ye, yo, tlimit, os_e;
  longint code_u;
  string name;

  assign txd = pat[tx_index % 127];

  rx16_afe afe (.tick, .pc, .pk, .cal, .frc, .fval, .dhe(c_dhe), .dle(c_dle), .ee(c_ee), .dho(c_dho),
                .dlo(c_dlo), .eo(c_eo), .qd, .qe, .clk1g, .txd, .tx_index, .noise_v(0.0), .rj(0.0),
                .tx_shift(0.0), .ppm(0.0), .sj_ui(0.0), .sj_hz(0.0), .lossy, .os_dhe(0.0), .os_dle(0.0),
                .os_ee(os_e), .os_dho(0.0), .os_dlo(0.0), .os_eo(os_e), .t, .y_even(ye), .y_odd(yo),
                .stb_even(stb_e), .stb_odd(stb_o), .code_u);
  rx16_logic logic_ (.clk1g, .rstn, .qd(qd ^ flip), .qe, .pc, .c_dhe, .c_dle, .c_ee, .c_dho, .c_dlo,
                     .c_eo, .pk, .cal, .frc, .fval, .locked, .flag, .psel, .penable, .pwrite, .paddr,
                     .pwdata, .prdata, .pready, .pslverr);

  // ---- the bus, driven between clk1g's edges as a master clocked by it would
  task automatic apb(input logic wr, input logic [7:0] a, input logic [31:0] wd,
                     output logic [31:0] rd, output logic err);
    @(negedge clk1g); psel = 1'b1; penable = 1'b0; pwrite = wr; paddr = a; pwdata = wd;
    @(negedge clk1g); penable = 1'b1;
    @(posedge clk1g); rd = prdata; err = pslverr;  // the access phase, as the edge takes it
    @(negedge clk1g); psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic rd32(input logic [7:0] a, output logic [31:0] v);
    logic e;
    apb(1'b0, a, 32'd0, v, e);
    if (e) fail($sformatf("read of 0x%02h answered pslverr", a));
  endtask

  task automatic wr32(input logic [7:0] a, input logic [31:0] v);
    logic [31:0] x;
    logic e;
    apb(1'b1, a, v, x, e);
    if (e) fail($sformatf("write of 0x%02h answered pslverr", a));
  endtask

  task automatic fail(input string why);
    fails++;
    $display("fail: %s", why);
  endtask

  task automatic run_to(input real t_stop);       // model time
    while (t < t_stop) @(posedge tick);
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge clk1g);
  endtask

  // ---- observation
  real t_locked = -1.0, t_flag = -1.0;
  int ever_locked = 0;
  always @(posedge tick) begin
    if (t > T_RELEASE) rstn <= 1'b1;
    if (locked) ever_locked = 1;
    if (locked && t_locked < 0.0) t_locked = t;
    if (flag && t_flag < 0.0) t_flag = t;
    if (t > tlimit + 2e-6) begin
      fail($sformatf("the case did not end by %.1f us", (tlimit + 2e-6) * 1e6));
      close();
    end
  end

  int f_s, n_rec = 0, words = 0;
  logic rec = 1'b0;
  always @(posedge clk1g) if (rec) words++;       // words checked while recording
  always @(posedge tick) if (rec && n_rec < N_SAMPLES) begin
    if (stb_e) begin $fdisplay(f_s, "0 %.6e %.9e", afe.u_th.t_hold, ye); n_rec++; end
    if (stb_o) begin $fdisplay(f_s, "1 %.6e %.9e", afe.u_th.t_hold, yo); n_rec++; end
  end

  // ---- the interpolator's pins (RY-5, RZ-5), every clk1g cycle of every case from reset on:
  // at most one code a cycle, 127 <-> 0 one code, against the code of the cycle before (the
  // interpolator's register holds 0 in reset); and while the override is set, the walk's own
  // code: a code towards its target the shorter way round (64 away: down), held there
  int pc_cycles = 0, pc_jumps = 0, walk_cycles = 0, walk_errors = 0;
  logic [6:0] pc_held = '0, walk_pc;
  logic walk_due = 1'b0;

  function automatic logic [6:0] walk_step(input logic [6:0] from, input logic [6:0] to);
    logic [6:0] to_go;
    to_go = to - from;
    return (to_go == 7'd0) ? from : to_go[6] ? from - 7'd1 : from + 7'd1;
  endfunction

  function automatic int codes_apart(input logic [6:0] a, input logic [6:0] b);
    logic [6:0] x;
    x = a - b;
    return x[6] ? 128 - int'(x) : int'(x);
  endfunction

  always @(posedge clk1g) begin                  // each edge reads the codes of the cycle before
    pc_cycles++;
    if (codes_apart(pc, pc_held) > 1) begin
      pc_jumps++;
      if (pc_jumps <= 3) fail($sformatf("the pc pins jumped %0d -> %0d in one clk1g cycle at %.4f us", pc_held,
                                        pc, t * 1e6));
    end
    if (walk_due) begin
      walk_cycles++;
      if (pc != walk_pc) begin
        walk_errors++;
        if (walk_errors <= 3) fail($sformatf("override: pc %0d where the walk gives %0d at %.4f us", pc, walk_pc,
                                             t * 1e6));
      end
    end
    walk_due = logic_.pc_ovr;                   // as the register stands through this edge
    walk_pc = walk_step(pc, logic_.pc_val);
    pc_held = pc;
  end

  task automatic close();                         // the pins' figures, then the end
    $display("pc_cycles = %0d", pc_cycles);
    $display("pc_jumps = %0d", pc_jumps);
    $display("walk_cycles = %0d", walk_cycles);
    $display("walk_errors = %0d", walk_errors);
    $display("fails = %0d", fails);
    $display("end");
    $finish;
  endtask

  // pins that training drives, to see them hold once it has stopped
  int moves = 0;
  logic watch = 1'b0;
  logic [65:0] pins, pins_last;
  assign pins = {pc, pk, cal, frc, fval, c_dhe, c_dle, c_ee, c_dho, c_dlo, c_eo};
  always @(posedge clk1g) begin
    if (watch && pins != pins_last) moves++;
    pins_last <= pins;
  end

  // ---- cases
  task automatic case_train();
    logic [31:0] st, adapt, tr0, tr1, tr2, perr;
    int sum_dlev, sum_h1, n_adapt;
    while (!locked && !flag && t < tlimit) @(posedge tick);
    @(posedge tick);                             // the observer has taken the time
    $display("locked_us = %.4f", t_locked * 1e6);
    if (!locked) begin
      fail("no lock");
      $display("flag = %0d", flag);
      return;
    end
    run_to(t_locked + 1e-6);                      // the loops settle from the lock
    wr32(8'h04, 32'h2);                          // PRBS count cleared: errors after lock only
    rec = 1'b1;
    sum_dlev = 0; sum_h1 = 0; n_adapt = 0;
    while (t < t_locked + 5e-6) begin               // dLev and h1 read every 100 ns
      cycles(94);
      rd32(8'h2c, adapt);
      sum_dlev += $signed(adapt[9:0]); sum_h1 += $signed(adapt[25:16]); n_adapt++;
    end
    rec = 1'b0;
    rd32(8'h28, perr);
    rd32(8'h24, st);
    rd32(8'h34, tr0);
    rd32(8'h38, tr1);
    rd32(8'h3c, tr2);
    $display("flag = %0d", flag);
    $display("locked_end = %0d", locked);
    $display("prbs_lock = %0d", st[9]);
    $display("prbs_errors = %0d", perr[15:0]);
    $display("prbs_bits = %0d", 16 * words);
    $display("dlev_code = %.3f", real'(sum_dlev) / n_adapt);
    $display("h1_code = %.3f", real'(sum_h1) / n_adapt);
    $display("adapt_reads = %0d", n_adapt);
    $display("trim_dhe = %0d", tr0[8:0]);
    $display("trim_dle = %0d", tr0[24:16]);
    $display("trim_ee = %0d", tr1[8:0]);
    $display("trim_dho = %0d", tr1[24:16]);
    $display("trim_eo = %0d", tr2[24:16]);
    $display("samples = %0d", n_rec);
  endtask

  task automatic case_lossy();
    logic [31:0] st;
    while (!flag && t < tlimit) @(posedge tick);
    @(posedge tick);
    $display("flag_us = %.4f", t_flag * 1e6);
    if (flag) begin
      cycles(4);
      watch = 1'b1;
      cycles(1000);                              // 1 us after the flag: the pins hold
      watch = 1'b0;
    end
    rd32(8'h24, st);
    $display("flag = %0d", flag);
    $display("ever_locked = %0d", ever_locked);
    $display("state = %0d", st[2:0]);
    $display("status_flag_lossy = %0d", st[4]);
    $display("moves_after_flag = %0d", moves);
  endtask

  // the RW registers (*rx16 logic registers*): address, reset value, fields
  localparam int NRW = 9;
  localparam logic [7:0]  A_RW [NRW] = '{8'h00, 8'h04, 8'h08, 8'h0c, 8'h10, 8'h14, 8'h18, 8'h1c, 8'h20};
  localparam logic [31:0] RESET_V [NRW] = '{32'h3, 32'h0, 32'h0840, 32'h28104080, 32'h104040, 32'h0,
                                            32'h01000100, 32'h01000100, 32'h01000100};
  localparam logic [31:0] MASK [NRW] = '{32'hff, 32'h0, 32'hff7f, 32'hffffffff, 32'hffffff, 32'h7f,
                                         32'h01ff01ff, 32'h01ff01ff, 32'h01ff01ff};

  // PC_OVR written with the override set: the pins follow (task follow) from the code they hold
  // after the write's edge, a code a cycle, there in as many cycles as the shorter way has codes
  // and held for `hold` cycles more
  task automatic follow(input logic [6:0] target, input int hold, inout int checks, output int steps);
    steps = codes_apart(target, pc);
    cycles(steps);
    @(negedge clk1g);
    checks++;
    if (pc != target) fail($sformatf("override: pc %0d after %0d cycles, at %0d expected", pc, steps, target));
    cycles(hold);
    @(negedge clk1g);
    checks++;
    if (pc != target) fail($sformatf("override: pc %0d, held at %0d expected", pc, target));
  endtask

  task automatic walk_to(input logic [6:0] target, input int hold, inout int checks);
    int steps;
    wr32(8'h14, {25'd0, target});
    follow(target, hold, checks, steps);
  endtask

  task automatic case_regs();
    logic [31:0] v, v2, x;
    logic e;
    int checks;
    checks = 0;
    run_to(T_RELEASE);
    cycles(4);
    // 1. reset values, read before any write
    for (int i = 0; i < NRW; i++) begin
      rd32(A_RW[i], v); checks++;
      if (v != RESET_V[i]) fail($sformatf("reset value of 0x%02h: 0x%08h, 0x%08h expected", A_RW[i], v, RESET_V[i]));
    end
    // training and PRBS off, so the RO registers stand still
    wr32(8'h00, 32'h0);
    cycles(20);
    // 2. RO registers: a write answers pslverr and changes nothing
    for (int a = 8'h24; a <= 8'h3c; a += 4) begin
      rd32(8'(a), v);
      apb(1'b1, 8'(a), ~v, x, e); checks++;
      if (!e) fail($sformatf("a write to RO 0x%02h gave no pslverr", a));
      rd32(8'(a), v2); checks++;
      if (v2 != v) fail($sformatf("a write to RO 0x%02h changed it: 0x%08h to 0x%08h", a, v, v2));
    end
    // 3. unmapped and misaligned addresses answer pslverr; the misaligned write changes nothing
    apb(1'b0, 8'h40, 32'd0, x, e); checks++;
    if (!e) fail("a read of unmapped 0x40 gave no pslverr");
    apb(1'b1, 8'h09, 32'hffffffff, x, e); checks++;
    if (!e) fail("a write to misaligned 0x09 gave no pslverr");
    rd32(8'h08, v); checks++;
    if (v != RESET_V[2]) fail($sformatf("the misaligned write changed TRIM: 0x%08h", v));
    // 4. RW fields: two patterns each, read back through their masks (CMD reads 0; bit 0 of
    // CTRL, train_en, kept 0)
    for (int i = 0; i < NRW; i++) begin
      if (A_RW[i] == 8'h04) continue;
      for (int p = 0; p < 2; p++) begin
        x = p ? 32'h5a5a5a5a : 32'ha5a5a5a4;
        wr32(A_RW[i], x);
        rd32(A_RW[i], v); checks++;
        if (v != (x & MASK[i])) fail($sformatf("RW 0x%02h: wrote 0x%08h, read 0x%08h, 0x%08h expected",
                                               A_RW[i], x, v, x & MASK[i]));
      end
    end
    // 5. overrides on the pins, training off. PC_OVR is a target: the phase walks to it a code
    // a cycle the shorter way round and holds there (the walk of each cycle is the observer's:
    // walk_errors); a new target written while it walks turns it; cleared, the phase stays.
    cycles(64);                                   // section 4's walk to 90 has ended
    checks++;
    if (pc != 7'd90) fail($sformatf("pc_ovr: pc %0d, PC_OVR's 90 expected", pc));
    walk_to(7'd85, 20, checks);                   // 5 codes down
    walk_to(7'd10, 20, checks);                   // 53 up through 127 -> 0, not 75 down
    wr32(8'h14, 32'd120);                         // 18 down through 0 ...
    cycles(4);
    v = {25'd0, pc};
    walk_to(7'd60, 20, checks);                   // ... turned: up to 60
    checks++;
    if (v[6:0] > 7'd10) fail($sformatf("towards 120 from 10 the pins went up to %0d, not down through 0", v[6:0]));
    wr32(8'h18, {7'd0, 9'h05a, 7'd0, 9'h1a5});    // dle, dhe
    wr32(8'h1c, {7'd0, 9'h10f, 7'd0, 9'h0f0});    // dho, ee
    wr32(8'h20, {7'd0, 9'h0cc, 7'd0, 9'h133});    // eo, dlo
    wr32(8'h00, 32'h38);                          // code_ovr, pc_ovr, pk = 2
    cycles(3);
    checks++;
    if (pc != 7'd60) fail($sformatf("pc_ovr: pc %0d, held at 60 expected", pc));
    checks++;
    if (c_dhe != 9'h1a5 || c_dle != 9'h05a || c_ee != 9'h0f0 || c_dho != 9'h10f || c_dlo != 9'h133
        || c_eo != 9'h0cc)
      fail($sformatf("code_ovr: codes %0d %0d %0d %0d %0d %0d", c_dhe, c_dle, c_ee, c_dho, c_dlo, c_eo));
    checks++;
    if (pk != 2'd2) fail($sformatf("pk: %0d, 2 expected", pk));
    wr32(8'h14, 32'd100);                         // a target, then cleared two cycles into its walk
    wr32(8'h00, 32'h0);
    v = {25'd0, pc};
    cycles(100);
    checks++;
    if (pc != v[6:0] || pc == 7'd60 || pc == 7'd100)
      fail($sformatf("after pc_ovr: pc %0d, %0d kept (short of 60 and 100) expected", pc, v[6:0]));
    checks++;
    if (c_dhe == 9'h1a5 && c_ee == 9'h0f0) fail("code_ovr released: the pins kept the override");
    $display("reg_checks = %0d", checks);
    $display("reg_fails = %0d", fails);
  endtask

  task automatic case_prbs();
    logic [31:0] perr;
    int clean;
    while (!locked && !flag && t < tlimit) @(posedge tick);
    @(posedge tick);                             // the observer has taken the time
    $display("locked_us = %.4f", t_locked * 1e6);
    if (!locked) begin
      fail("no lock");
      return;
    end
    run_to(t_locked + 1e-6);
    wr32(8'h04, 32'h2);
    cycles(500);
    rd32(8'h28, perr);
    clean = perr[15:0];
    wr32(8'h04, 32'h2);
    cycles(10);
    for (int i = 0; i < PRBS_INJECT; i++) begin
      // one bit of one half-word: set a quarter period after one clk1g edge, cleared a quarter
      // period after the next, so exactly the edge between takes it (odd i: the rising edge)
      cycles(97);
      if (i % 2) @(negedge clk1g); else @(posedge clk1g);
      repeat (128) @(posedge tick);              // 128 model steps: 250 ps
      flip = 8'(1) << ((i / 2) % 8);
      if (i % 2) @(posedge clk1g); else @(negedge clk1g);
      repeat (128) @(posedge tick);
      flip = '0;
    end
    cycles(20);
    rd32(8'h28, perr);
    $display("prbs_before = %0d", clean);
    $display("prbs_injected = %0d", PRBS_INJECT);
    $display("prbs_counted = %0d", perr[15:0]);
    $display("locked_end = %0d", locked);
  endtask

  // waits for locked to rise within T_LOCK of now: the time it took (us), or -1
  task automatic relock(output real took);
    real t0;
    t0 = t;
    while (locked && t < t0 + 1e-6) @(posedge tick);
    while (!locked && !flag && t < t0 + 20e-6) @(posedge tick);
    took = locked ? (t - t0) * 1e6 : -1.0;
  endtask

  // The override on a trained lock (RY-5, RZ-5): the phase walked to 106 and then to PC_OVR's 0
  // the short way, up through 127; a target written while it walks; cleared with the loop held
  // it stays, and the loop goes on from there; restart and train_en toggled lock again.
  task automatic case_override();
    logic [6:0] p;
    int checks, steps;
    real took;
    checks = 0;
    while (!locked && !flag && t < tlimit) @(posedge tick);
    @(posedge tick);
    $display("locked_us = %.4f", t_locked * 1e6);
    if (!locked) begin
      fail("no lock");
      return;
    end
    run_to(t_locked + 0.5e-6);
    $display("lock_pc = %0d", pc);
    wr32(8'h14, 32'd106);
    wr32(8'h00, 32'h13);                          // pc_ovr set, training and PRBS on
    follow(7'd106, 50, checks, steps);
    wr32(8'h14, 32'd0);                           // RZ-5's case: from 106 to PC_OVR's reset value
    follow(7'd0, 50, checks, steps);
    $display("walk_106_to_0_cycles = %0d", steps);
    checks++;
    if (steps != 22) fail($sformatf("from 106 to 0 in %0d cycles, 22 (up through 127) expected", steps));
    wr32(8'h14, 32'd40);
    cycles(10);
    walk_to(7'd100, 50, checks);                  // turned: down through 0
    wr32(8'h00, 32'h83);                          // cleared with the loop held: stays
    p = pc;
    cycles(200);
    checks++;
    if (pc != p) fail($sformatf("cleared with cdr_hold: pc %0d, %0d kept expected", pc, p));
    wr32(8'h00, 32'h03);                          // the loop goes on from there
    cycles(1000);
    $display("loop_pc = %0d", pc);
    wr32(8'h04, 32'h1);                           // restart: trim, then the loop from where it is
    relock(took);
    $display("restart_lock_us = %.4f", took);
    checks++;
    if (took < 0.0 || took > 20.0) fail("no lock after restart");
    wr32(8'h00, 32'h02);                          // train_en cleared: idle, the phase held
    p = pc;
    cycles(500);
    checks++;
    if (pc != p) fail($sformatf("training idle: pc %0d, %0d kept expected", pc, p));
    wr32(8'h00, 32'h03);
    relock(took);
    $display("retrain_lock_us = %.4f", took);
    checks++;
    if (took < 0.0 || took > 20.0) fail("no lock after train_en set again");
    $display("ovr_checks = %0d", checks);
  endtask

  // the error slicers' codes once the trim has ended: the highest and the lowest
  int ee_max = 0, ee_min = 511;
  always @(posedge clk1g) if (logic_.trim_done && !cal) begin
    if (int'(c_ee) > ee_max) ee_max = int'(c_ee);
    if (int'(c_eo) > ee_max) ee_max = int'(c_eo);
    if (int'(c_ee) < ee_min) ee_min = int'(c_ee);
    if (int'(c_eo) < ee_min) ee_min = int'(c_eo);
  end

  task automatic case_sat();
    logic [31:0] st, tr1, tr2;
    while (!flag && t < tlimit) @(posedge tick);
    @(posedge tick);
    rd32(8'h24, st);
    rd32(8'h38, tr1);
    rd32(8'h3c, tr2);
    $display("flag_us = %.4f", t_flag * 1e6);
    $display("flag = %0d", flag);
    $display("ever_locked = %0d", ever_locked);
    $display("status_lms_sat = %0d", st[6]);
    $display("status_flag_lossy = %0d", st[4]);
    $display("trim_ee = %0d", tr1[8:0]);
    $display("trim_eo = %0d", tr2[24:16]);
    $display("ee_max = %0d", ee_max);
    $display("ee_min = %0d", ee_min);
  endtask

  initial begin
    logic [6:0] s;
    s = 7'h7f;                                   // PRBS7, x^7 + x^6 + 1, from all ones (rx16/prbs.py)
    for (int i = 0; i < 127; i++) begin s = {s[5:0], s[6] ^ s[5]}; pat[i] = s[0]; end
    if (!$value$plusargs("case=%s", name)) $fatal(1, "tb_logic: +case= is missing");
    if (!$value$plusargs("tlimit=%f", tlimit)) tlimit = (name == "override") ? 40e-6 : 22e-6;
    lossy = name == "lossy";
    os_e = (name == "sat") ? -0.2 : 0.0;
    rstn = 1'b0; psel = 1'b0; penable = 1'b0; pwrite = 1'b0; paddr = '0; pwdata = '0; flip = '0;
    fails = 0;
    f_s = $fopen("samples.txt", "w");
    $display("# case %s", name);
    case (name)
      "train": case_train();
      "lossy": case_lossy();
      "regs":  case_regs();
      "prbs":  case_prbs();
      "sat":   case_sat();
      "override": case_override();
      default: $fatal(1, "tb_logic: no case %s", name);
    endcase
    $fdisplay(f_s, "# end %.6e", t);
    $fclose(f_s);
    close();
  end
endmodule
