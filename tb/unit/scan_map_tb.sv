// -----------------------------------------------------------------------------
// scan_map_tb.sv  Map writes and combinational reads
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module scan_map_tb;

    logic       ck2 = 1'b0;
    logic       we = 1'b0;
    logic [7:0] waddr = '0;
    logic [8:0] wdata = '0;
    logic [7:0] raddr = '0;
    logic [8:0] rdata;
    int         mismatches = 0;
    int         checked = 0;

    scan_map u_map (.ck2(ck2), .we(we), .waddr(waddr), .wdata(wdata), .raddr(raddr), .rdata(rdata));

    always #250 ck2 = ~ck2;

    function automatic logic [8:0] value(input int address, input int pass);
        return 9'((address * 37 + pass * 101) % 512);
    endfunction

    initial begin
        // two passes so that every cell is overwritten once
        for (int pass = 0; pass < 2; pass++) begin
            for (int address = 0; address < 256; address++) begin
                @(negedge ck2);
                we    = 1'b1;
                waddr = 8'(address);
                wdata = value(address, pass);
            end
            @(negedge ck2) we = 1'b0;
        end

        // the read follows raddr with no clock
        for (int address = 255; address >= 0; address--) begin
            raddr = 8'(address);
            #10;
            checked++;
            if (rdata !== value(address, 1)) begin
                mismatches++;
                $display("MISMATCH address %0d: rdata %0d, expected %0d", address, rdata, value(address, 1));
            end
        end

        // we low writes nothing
        @(negedge ck2);
        waddr = 8'd7;
        wdata = 9'd0;
        @(negedge ck2);
        raddr = 8'd7;
        #10;
        checked++;
        if (rdata !== value(7, 1)) begin
            mismatches++;
            $display("MISMATCH write with we low changed address 7");
        end

        $display("checked = %0d mismatches = %0d", checked, mismatches);
        if (mismatches == 0 && checked == 257)
            $display("PASS scan_map");
        else
            $display("FAIL scan_map");
        $finish;
    end

endmodule
