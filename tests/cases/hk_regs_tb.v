// ============================================================================
// hk_regs_tb.v             write enable and ID word of the mapped block
// ============================================================================

`timescale 1ns/1ps

module hk_regs_tb;

    reg         clk = 0;
    reg         sdi = 0;
    reg         we  = 1;
    wire        sdo;
    wire [31:0] cfg;
    wire [7:0]  id;

    reg  [31:0] previous;
    integer     cycle, errors, checked;
    integer     seed = 7;

    hk_regs dut (.clk(clk), .sdi(sdi), .we(we), .sdo(sdo), .cfg(cfg), .id(id));

    // Each quarter of the chain shifts by one bit a cycle, and the first bit
    // of every quarter but the first takes the inverse of the bit previous.
    function [31:0] shifted(input [31:0] old, input serial, input enable);
        integer index;
        begin
            for (index = 0; index < 32; index = index + 1) begin
                if (index == 0)
                    shifted[index] = ~serial;
                else if (index % 8 == 0)
                    shifted[index] = ~old[index - 1];
                else
                    shifted[index] = old[index - 1];
            end
            if (!enable)
                shifted[7:0] = old[7:0];
        end
    endfunction

    initial begin
        errors  = 0;
        checked = 0;
        for (cycle = 0; cycle < 120; cycle = cycle + 1) begin
            sdi = $random(seed) & 1;
            we  = !(cycle >= 50 && cycle < 80);
            #5 previous = cfg;
            clk = 1;
            #5 clk = 0;
            if (cycle >= 40)
                checked = checked + 1;
            if (cycle >= 40 && cfg !== shifted(previous, sdi, we)) begin
                $display("cycle %0d: we %0d cfg %h, expected %h", cycle, we, cfg,
                         shifted(previous, sdi, we));
                errors = errors + 1;
            end
            if (id !== 8'hA5) begin
                $display("cycle %0d: id %h", cycle, id);
                errors = errors + 1;
            end
        end
        // every cycle from the 40th on is checked
        if (checked != 80)
            errors = errors + 1;
        $display("hk_regs_tb: %0d errors", errors);
        $finish;
    end

endmodule
