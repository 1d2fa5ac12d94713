// Wake flag reset test

`timescale 1ns / 1ps

module wake_flag_reset_tb;

    logic cmp;
    logic clr_n;
    wire wake;
    int unknowns = 0;
    int checks = 0;
    string level;

    wake_flag dut (
        .cmp(cmp),
        .clr_n(clr_n),
        .wake(wake)
    );

    // Count an unknown flag
    task automatic check(input string step);
        checks++;
        if ($isunknown(wake)) begin
            unknowns++;
            $display("reset: wake is %b %s", wake, step);
        end
    endtask

    // Drive cmp at the level of one run
    task automatic drive_cmp(input string value);
        if (value == "0")
            cmp = 1'b0;
        else if (value == "1")
            cmp = 1'b1;
        else if (value == "x")
            cmp = 1'bx;
        else if (value == "z")
            cmp = 1'bz;
        else
            $fatal(1, "reset: unknown cmp level '%s'", value);
        $display("reset: cmp at %b", cmp);
    endtask

    initial begin
        if (!$value$plusargs("cmp=%s", level))
            $fatal(1, "reset: give +cmp=0, 1, x or z");

        // Power up with clr_n low and cmp at the run's level
        clr_n = 1'b0;
        drive_cmp(level);
        #100;
        check({"with clr_n low, cmp ", level});

        // Move cmp under the clear
        cmp = 1'b1;
        #100;
        check("with clr_n low, cmp rising");
        cmp = 1'b0;
        #100;
        check("with clr_n low, cmp falling");
        drive_cmp(level);
        #100;
        check({"with clr_n low, cmp back at ", level});

        // Release with the comparator low
        cmp = 1'b0;
        #100;
        clr_n = 1'b1;
        #100;
        check("after release, cmp low");
        if (wake !== 1'b0)
            $display("reset: wake is %b after release with cmp low", wake);

        // Set, then clear again
        cmp = 1'b1;
        #100;
        check("after a set");
        cmp = 1'b0;
        clr_n = 1'b0;
        #100;
        check("after a second clear");

        $display("reset checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
