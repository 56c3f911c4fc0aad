// Shared bench parts: DUT instance, 20 MHz reference clock, SPI master tasks (1 MHz sck, mode 0).
    reg clk = 1'b0, rst_n = 1'b0, sck = 1'b0, csn = 1'b1, mosi = 1'b0, prf_clk = 1'b0, ring_in = 1'b0;
    wire miso, mask_sel, standby, mode_ring, ring_div, cal_busy;
    wire [29:0] mask;
    wire [5:0] starve;
    wire [1:0] cap, tmux;
    wire [2:0] gain;
    integer errors = 0;
    galop_ctrl dut (.clk(clk), .rst_n(rst_n), .sck(sck), .csn(csn), .mosi(mosi), .miso(miso),
        .prf_clk(prf_clk), .ring_in(ring_in), .mask(mask), .mask_sel(mask_sel), .starve(starve), .cap(cap),
        .gain(gain), .standby(standby), .mode_ring(mode_ring), .tmux(tmux), .ring_div(ring_div),
        .cal_busy(cal_busy));
    always #25 clk = ~clk;

    task spi_xfer(input wr, input [6:0] addr, input [31:0] wdata, output [31:0] rdata);
        reg [39:0] f;
        integer i;
        begin
            f = {wr, addr, wdata};
            rdata = 32'd0;
            csn = 1'b0; #500;
            for (i = 39; i >= 0; i = i - 1) begin
                mosi = f[i]; #500;
                sck = 1'b1; if (i < 32) rdata = {rdata[30:0], miso}; #500;
                sck = 1'b0;
            end
            #500 csn = 1'b1; #1000;
        end
    endtask
    task spi_write(input [6:0] addr, input [31:0] d);
        reg [31:0] dummy;
        begin spi_xfer(1'b1, addr, d, dummy); end
    endtask
    task spi_read(input [6:0] addr, output [31:0] d);
        begin spi_xfer(1'b0, addr, 32'd0, d); end
    endtask
    task check(input [255:0] what, input [31:0] got, input [31:0] exp);
        begin
            if (got !== exp) begin
                errors = errors + 1;
                $display("MISMATCH %0s got %h expected %h", what, got, exp);
            end
        end
    endtask
    task do_reset;
        begin rst_n = 1'b0; #200; rst_n = 1'b1; #200; end
    endtask
