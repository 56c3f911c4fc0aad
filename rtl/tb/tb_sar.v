`timescale 1ns/1fs
// SAR bench: a ring model whose half-period comes from the line's f-versus-code table (one block of 256
// codes per corner, in fs, written by galop/digital.py), the DUT calibrating against each case's target
// count; prints the code, within flag, |count - target| and its sign, and the measurement count read back over SPI.
module tb_sar;
`include "tb_common.vh"
    reg [31:0] table_fs [0:8191];
    reg [31:0] cases [0:767];
    integer ncases, k, corner, t0;
    reg [31:0] rd, st;
    reg [1023:0] tabf, casef;
    real hp;
    reg ring_go = 1'b0;
    // ring model: half period of the code the line is set to (DUT outputs), once table and reset are done
    always begin
        if (!ring_go) @(posedge ring_go);
        hp = table_fs[corner * 256 + {cap, starve}] * 1.0e-6;
        if (hp <= 0.0) begin     // a code the table cannot model (short table): counted, ring kept running
            errors = errors + 1;
            $display("MISSING corner %0d code %0d: no simulated code in its cap segment", corner, {cap, starve});
            hp = 2.0;
        end
        #(hp) ring_in = ~ring_in;
    end
    initial begin
        corner = 0;
        if (!$value$plusargs("table=%s", tabf) || !$value$plusargs("cases=%s", casef)
            || !$value$plusargs("ncases=%d", ncases)) begin
            $display("ERROR tb_sar needs +table= +cases= +ncases=");
            $finish;
        end
        $readmemh(tabf, table_fs);
        $readmemh(casef, cases);
        do_reset;
        ring_go = 1'b1;
        for (k = 0; k < ncases; k = k + 1) begin
            corner = cases[3 * k];
            spi_write(7'h04, {8'b0, cases[3 * k + 2][7:0], 4'b0, cases[3 * k + 1][11:0]});
            spi_write(7'h05, 32'h1);
            t0 = $time;
            wait (cal_busy == 1'b0);
            spi_read(7'h06, st);
            spi_read(7'h02, rd);
            if (rd[7:0] !== {cap, starve}) begin
                errors = errors + 1;
                $display("MISMATCH case %0d: DCODE %0d but line code %0d", k, rd[7:0], {cap, starve});
            end
            if (st[1] !== 1'b1) begin errors = errors + 1; $display("MISMATCH case %0d: done not set", k); end
            $display("SAR case=%0d corner=%0d code=%0d within=%0d err=%0d above=%0d nmeas=%0d t_us=%0d", k, corner,
                     rd[7:0], st[2], st[27:16], st[31], st[13:8], ($time - t0) / 1000);
        end
        $display("RESULT tb_sar errors=%0d", errors);
        $finish;
    end
endmodule
