// rx16_logic: the top of the slice's logic, which wires its modules at clk1g.
module rx16_logic #(
    parameter int T_TRIM  = 4000,       // clk1g cycles: 4 us
    parameter int T_ADAPT = 16000       // 16 us
) (
    input  logic        clk1g,
    input  logic        rstn,           // the slice's reset, active low, asynchronous
    // from the demuxes
    input  logic [7:0]  qd,
    input  logic [7:0]  qe,
    // to the interpolator, the slicers, the CTLE and dfe_sel
    output logic [6:0]  pc,
    output logic [8:0]  c_dhe, c_dle, c_ee, c_dho, c_dlo, c_eo,
    output logic [1:0]  pk,
    output logic        cal,
    output logic        frc,
    output logic        fval,
    // status pins
    output logic        locked,
    output logic        flag,           // training stopped on a time-out (trim or too lossy)
    // APB3, clocked by clk1g
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr
);
    logic        rst_n;
    logic [15:0] d, e;
    logic        train_en, prbs_en, pc_ovr, code_ovr, lms_hold, cdr_hold, restart, prbs_clr;
    logic [6:0]  votes, pc_val;
    logic [7:0]  settle, discard, block, dlev_init, dlev_floor, kp, ki;
    logic signed [7:0] push;
    logic [8:0]  o_dhe, o_dle, o_ee, o_dho, o_dlo, o_eo;
    logic [2:0]  state;
    logic        trim_start, adapt_start, adapt_en, flag_lossy, flag_trim;
    logic        check, check_done, check_open;         // the eye check before locked
    logic        trim_busy, trim_done, trim_fval;
    logic [8:0]  p_dhe, p_dle, p_ee, p_dho, p_dlo, p_eo;   // the trim's pins: trial codes
    logic [8:0]  t_dhe, t_dle, t_ee, t_dho, t_dlo, t_eo;   // the trim's results
    logic        mode, use_word, lms_sat, lms_settled;
    logic signed [9:0] dlev, h1;
    logic [8:0]  l_dhe, l_dle, l_ee, l_dho, l_dlo, l_eo;
    logic signed [17:0] freq;
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [1:0]  vote;           // the detector's output, kept for benches that probe it
    /* verilator lint_on UNUSEDSIGNAL */
    logic        prbs_lock;
    logic [15:0] prbs_errors;

    seq #(.T_TRIM(T_TRIM), .T_ADAPT(T_ADAPT)) u_seq (
        .clk(clk1g), .rstn, .rst_n, .train_en, .restart, .trim_done, .lms_settled, .lms_sat,
        .check_done, .check_open, .dlev, .dlev_floor, .state, .trim_start, .adapt_start, .cal, .frc,
        .adapt_en, .check, .locked,
        .flag_lossy, .flag_trim);

    retimer u_retimer (.clk(clk1g), .rst_n, .rstn, .qd, .qe, .d, .e);

    trim u_trim (
        .clk(clk1g), .rst_n, .start(trim_start), .votes, .settle, .d, .e, .busy(trim_busy),
        .done(trim_done), .fval(trim_fval), .c_dhe(p_dhe), .c_dle(p_dle), .c_ee(p_ee),
        .c_dho(p_dho), .c_dlo(p_dlo), .c_eo(p_eo), .r_dhe(t_dhe), .r_dle(t_dle), .r_ee(t_ee),
        .r_dho(t_dho), .r_dlo(t_dlo), .r_eo(t_eo));

    lms u_lms (
        .clk(clk1g), .rst_n, .start(adapt_start), .en(adapt_en), .hold(lms_hold), .d, .e, .settle(discard),
        .block, .dlev_init, .check, .margin(dlev_floor), .t_dhe, .t_dle, .t_ee, .t_dho, .t_dlo,
        .t_eo, .mode, .use_word, .dlev, .h1, .sat(lms_sat), .settled(lms_settled), .check_done,
        .check_open, .c_dhe(l_dhe), .c_dle(l_dle), .c_ee(l_ee), .c_dho(l_dho), .c_dlo(l_dlo),
        .c_eo(l_eo));

    cdr_mm u_cdr (
        .clk(clk1g), .rst_n, .start(adapt_start), .en(adapt_en && !cdr_hold), .coast(check),
        .walk(pc_ovr), .target(pc_val), .d, .e, .mode, .use_word(use_word && !check), .kp, .ki,
        .push, .pc, .vote, .freq);

    prbs_chk u_prbs (
        .clk(clk1g), .rst_n, .en(prbs_en), .clr(prbs_clr), .d, .locked(prbs_lock),
        .errors(prbs_errors));

    regs u_regs (
        .clk(clk1g), .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
        .pslverr, .train_en, .prbs_en, .pk, .pc_ovr, .code_ovr, .lms_hold, .cdr_hold, .restart,
        .prbs_clr, .votes, .settle, .discard, .block, .dlev_init, .dlev_floor, .kp, .ki, .push, .pc_val,
        .o_dhe, .o_dle, .o_ee, .o_dho, .o_dlo, .o_eo, .st_state(state), .st_locked(locked),
        .st_flag_lossy(flag_lossy), .st_flag_trim(flag_trim), .st_lms_sat(lms_sat),
        .st_lms_settled(lms_settled), .st_prbs_lock(prbs_lock), .st_trim_done(trim_done),
        .st_prbs_errors(prbs_errors), .st_dlev(dlev), .st_h1(h1), .st_pc(pc), .st_freq(freq),
        .t_dhe, .t_dle, .t_ee, .t_dho, .t_dlo, .t_eo);

    assign fval = frc && trim_fval;
    assign flag = flag_lossy || flag_trim;

    // Written as selects, not if-else, so an unknown select shows in four-state simulation.
    assign c_dhe = code_ovr ? o_dhe : (cal || trim_busy) ? p_dhe : l_dhe;
    assign c_dle = code_ovr ? o_dle : (cal || trim_busy) ? p_dle : l_dle;
    assign c_ee  = code_ovr ? o_ee  : (cal || trim_busy) ? p_ee  : l_ee;
    assign c_dho = code_ovr ? o_dho : (cal || trim_busy) ? p_dho : l_dho;
    assign c_dlo = code_ovr ? o_dlo : (cal || trim_busy) ? p_dlo : l_dlo;
    assign c_eo  = code_ovr ? o_eo  : (cal || trim_busy) ? p_eo  : l_eo;
endmodule
