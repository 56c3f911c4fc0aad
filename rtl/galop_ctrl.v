`timescale 1ns/1ps
// GALOP digital control (top): serial register bank, PN mask select, ring counter + divider, SAR FSM.
// Clocks: clk (reference, 20 MHz nominal), ring_in (line in ring mode), prf_clk (pulse repetition).
// The line sees the SAR's trial code and is forced to ring mode while the calibration runs.
// STATUS (0x06): [0] busy, [1] done, [2] within, [13:8] measurements, [16+CW-1:16] |count - target| of
// the chosen code, [31] its count was above the target.
module galop_ctrl (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        sck,
    input  wire        csn,
    input  wire        mosi,
    output wire        miso,
    input  wire        prf_clk,
    input  wire        ring_in,
    output wire [29:0] mask,        // R0 or R1, per pulse
    output wire        mask_sel,
    output wire [5:0]  starve,
    output wire [1:0]  cap,
    output wire [2:0]  gain,
    output wire        standby,
    output wire        mode_ring,
    output wire [1:0]  tmux,
    output wire        ring_div,    // ring / 64 for the pad
    output wire        cal_busy
);
    localparam CW = 12;
    wire [29:0] r0, r1;
    wire [7:0]  dcode, sar_code, wr_code, tol;
    wire [5:0]  nmeas;
    wire [8:0]  cfg;
    wire [CW-1:0] target, best_err, m_count;
    wire        cal_start, busy, done, within, above, wr_en, wr_sel, m_start, m_done;
    wire [6:0]  pn_state;

    spi_regs #(.CW(CW)) u_regs (
        .clk(clk), .rst_n(rst_n), .sck(sck), .csn(csn), .mosi(mosi), .miso(miso),
        .r0(r0), .r1(r1), .dcode(dcode), .cfg(cfg), .cal_target(target), .cal_tol(tol),
        .cal_start(cal_start),
        .status({above, {(15-CW){1'b0}}, best_err, 2'b0, nmeas, 5'b0, within, done, busy}),
        .pn_state(pn_state), .sar_wr(wr_en), .sar_sel(wr_sel), .sar_code(wr_code));

    pn_gen u_pn (.prf_clk(prf_clk), .rst_n(rst_n), .pn_fixed(cfg[7]), .fixed_sel(cfg[8]),
                 .mask_sel(mask_sel), .state(pn_state));
    assign mask = mask_sel ? r1 : r0;

    ring_counter #(.GATE_LOG2(10), .CW(CW)) u_cnt (
        .clk(clk), .rst_n(rst_n), .ring_in(ring_in), .start(m_start), .done(m_done), .count(m_count),
        .ring_div_pad(ring_div));

    sar_cal #(.CW(CW)) u_sar (
        .clk(clk), .rst_n(rst_n), .start(cal_start), .target(target), .tol(tol), .code_o(sar_code),
        .busy(busy), .done(done), .within(within), .best_err(best_err), .best_above(above), .nmeas(nmeas),
        .wr_code(wr_code), .wr_en(wr_en), .wr_sel(wr_sel), .m_start(m_start), .m_done(m_done), .m_count(m_count));

    wire [7:0] code = busy ? sar_code : dcode;
    assign starve    = code[5:0];
    assign cap       = code[7:6];
    assign gain      = cfg[2:0];
    assign standby   = cfg[3] & ~busy;
    assign mode_ring = cfg[4] | busy;
    assign tmux      = cfg[6:5];
    assign cal_busy  = busy;
endmodule
