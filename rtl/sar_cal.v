`timescale 1ns/1ps
// SAR calibration of the delay line against a target ring count: the rule of galop/sar.py, in counts.
// For cap = 3..0 (most capacitance, slowest, first): measure starve 63 (the segment's fastest); keep it as
// best if nearer the target; stop if the best is done (below); if even starve 63 counts less than the
// target (too slow), go to the next smaller cap. Otherwise a 6-step SAR on the starve code (set bit 5..0,
// keep it if count <= target: the higher the starve code the faster the ring); consider the result and the
// next code up (measured), keep the nearer; stop if the best is done, else next cap.
// done = best within tol AND its starve code >= FINE_CODE (galop/sar.py FINE_CODE: below it the DAC step is
// coarse). At the end the best code seen goes to the delay-code register (wr_code/wr_en) whether or not it
// is within tol (`within` says which).
// Differences from the Python model (both documented in docs/digital.md):
//  - when no bit is kept, starve 0 is measured (galop/sar.py reads f(code 0) from the table without
//    counting it), so one measurement more;
//  - the accepted code's count is not stored: every kept trial is considered for `best` when it is
//    measured (the last kept trial is the accepted code; earlier kept trials count less, so on a monotonic
//    table they never win; on a tie or a non-monotonic table an earlier, equally near code may be kept).
// The error of the best code is kept (|count - target| and its sign), not its count.
module sar_cal #(
    parameter CW        = 12,
    parameter FINE_CODE = 16
) (
    input  wire          clk,
    input  wire          rst_n,
    input  wire          start,
    input  wire [CW-1:0] target,
    input  wire [7:0]    tol,
    output reg  [7:0]    code_o,     // code applied to the line while busy
    output reg           busy,
    output reg           done,       // sticky until the next start
    output reg           within,
    output reg  [CW-1:0] best_err,   // |count - target| of the best code
    output reg           best_above, // its count was above the target (ring too fast)
    output reg  [5:0]    nmeas,      // number of measurements
    output reg  [7:0]    wr_code,    // best code so far; written to DCODE on wr_en
    output reg           wr_en,
    output reg           wr_sel,     // wr_en and one cycle after: DCODE's data select
    // ring counter handshake
    output reg           m_start,
    input  wire          m_done,
    input  wire [CW-1:0] m_count
);
    localparam S_IDLE = 3'd0, S_WAIT = 3'd1, S_BASE = 3'd2, S_BIT = 3'd3, S_ZERO = 3'd4, S_UP = 3'd5,
               S_CHECK = 3'd6, S_END = 3'd7;
    reg [2:0] st, ret;
    reg [2:0] bitn;
    wire [1:0] cap = code_o[7:6];
    wire [5:0] trial = code_o[5:0];

    wire          above = m_count > target;
    wire [CW-1:0] err   = above ? m_count - target : target - m_count;
    wire          near  = err < best_err;
    // keep a trial bit when the ring is not faster than the target (count <= target)
    wire          keep  = !above;
    // the best after considering the code just measured (S_BASE), and as registered (S_CHECK)
    wire [CW-1:0] n_err  = near ? err : best_err;
    wire [7:0]    n_code = near ? code_o : wr_code;
    wire          done_n = (n_err <= {{CW-8{1'b0}}, tol}) && (n_code[5:0] >= FINE_CODE);
    wire          done_r = (best_err <= {{CW-8{1'b0}}, tol}) && (wr_code[5:0] >= FINE_CODE);
    // the accepted starve code after this trial: the trial bit cleared if not kept
    wire [5:0]    acc   = keep ? trial : trial & ~(6'd1 << bitn);

    // the best code seen: updated when a measured code is considered and nearer
    wire cons = (st == S_BASE) || (st == S_BIT && keep) || (st == S_ZERO) || (st == S_UP);
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            best_err <= {CW{1'b0}}; best_above <= 1'b0; wr_code <= 8'd0;
        end else if (st == S_IDLE && start) begin
            best_err <= {CW{1'b1}}; wr_code <= 8'hff;
        end else if (cons && near) begin
            best_err <= err; best_above <= above; wr_code <= code_o;
        end

    // one measurement: the trial code to the line, a start pulse to the counter, then wait for it
    reg [7:0] m_code;
    reg [2:0] m_next;
    reg       m_go;
    always @* begin
        m_go = 1'b0; m_code = code_o; m_next = S_BIT;
        case (st)
            S_IDLE:  begin m_go = start; m_code = 8'hff; m_next = S_BASE; end
            S_BASE:  begin m_go = !done_n && !(m_count < target); m_code = {cap, 6'b100000}; end
            S_BIT:   if (bitn != 3'd0) m_code = {cap, acc | (6'd1 << (bitn - 1'b1))};
                     else if (acc == 6'd0) begin m_code = {cap, 6'd0}; m_next = S_ZERO; end
                     else begin m_code = {cap, acc + 6'd1}; m_next = S_UP; end
            default: ;
        endcase
        case (st)
            S_BIT:   m_go = (bitn != 3'd0) || (acc != 6'd63);
            S_ZERO:  begin m_go = 1'b1; m_code = {cap, 6'd1}; m_next = S_UP; end
            S_CHECK: begin m_go = !(done_r || cap == 2'd0); m_code = {cap - 2'd1, 6'd63}; m_next = S_BASE; end
            default: ;
        endcase
    end

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            st <= S_IDLE; ret <= S_IDLE; bitn <= 3'd0; code_o <= 8'd0;
            busy <= 1'b0; done <= 1'b0; within <= 1'b0; nmeas <= 6'd0; wr_en <= 1'b0; wr_sel <= 1'b0; m_start <= 1'b0;
        end else begin
            m_start <= m_go;
            wr_en   <= 1'b0;
            wr_sel  <= wr_en || st == S_END;
            if (m_go) begin
                code_o <= m_code; ret <= m_next; st <= S_WAIT;
                nmeas <= (st == S_IDLE) ? 6'd1 : nmeas + 1'b1;
            end
            case (st)
                S_IDLE: if (start) begin busy <= 1'b1; done <= 1'b0; within <= 1'b0; end
                S_WAIT: if (m_done) st <= ret;
                // starve 63 (the segment's fastest) measured: stop, next cap (too slow even there), or SAR
                S_BASE: if (done_n) st <= S_END;
                        else if (m_count < target) st <= S_CHECK;
                        else bitn <= 3'd5;
                // a trial bit measured; after bit 0: starve 0 if no bit was kept (galop/sar.py reads it
                // free), the accepted code + 1, or the check when the accepted code is 63
                S_BIT:  if (bitn != 3'd0) bitn <= bitn - 1'b1;
                        else if (acc == 6'd63) st <= S_CHECK;
                S_UP:   st <= S_CHECK;
                // stop when the best so far is done; else the next smaller cap, or give up after cap 0
                S_CHECK: if (done_r || cap == 2'd0) st <= S_END;
                S_END: begin
                    wr_en <= 1'b1; within <= (best_err <= {{CW-8{1'b0}}, tol});
                    busy <= 1'b0; done <= 1'b1; st <= S_IDLE;
                end
                default: ;
            endcase
        end
endmodule
