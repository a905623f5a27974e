// cdr_mm's code override alone: the phase walked to a target and held, printed a line a cycle.
// tests/test_cdr_walk.py reads the segments and checks each against the walk it works out.
`timescale 1ns/1ps
module cdr_mm_walk_tb;
    logic clk = 0, rst_n = 0, start = 0, en = 0, walk = 0, coast = 0;
    logic [6:0] target = '0;
    logic [15:0] d = '0, e = '0;
    logic mode = 0, use_word = 0;
    logic [7:0] kp = 8'd0, ki = 8'd0;
    logic signed [7:0] push = 8'sd0;
    logic [6:0] pc;
    logic signed [1:0] vote;
    logic signed [17:0] freq;

    cdr_mm dut (.clk, .rst_n, .start, .en, .coast, .walk, .target, .d, .e, .mode, .use_word, .kp, .ki,
                .push, .pc, .vote, .freq);
    always #0.5 clk = ~clk;

    // n cycles of a segment, read at the falling edges; the inputs change at the falling edge
    // before its first, so each line is one rising edge later than the last
    task automatic show(input string name, input int n);
        $display("seg %s", name);
        repeat (n) begin
            @(negedge clk);
            $display("pc %0d freq %0d", pc, freq);
        end
    endtask

    initial begin
        #2.2 rst_n = 1;
        show("reset", 3);
        walk = 1; target = 7'd106;             // from reset's 0: down through 127
        show("to106", 30);
        target = 7'd0;                         // RZ-5's case: up through 127 to 0
        show("to0", 30);
        target = 7'd40;
        show("to40", 10);
        target = 7'd100;                       // written while walking: now down through 0
        show("to100", 45);
        target = 7'd36;                        // 64 away either way
        show("to36", 70);
        target = 7'd50;
        show("to50", 5);
        walk = 0;                              // cleared midway, the loop off: stays
        show("cleared", 20);
        // the loop on with its frequency rising by ki push a cycle; walking (at the target) holds it
        walk = 1; target = pc; kp = 8'd0; ki = 8'd255; push = 8'sd127; en = 1; start = 1;
        @(negedge clk); start = 0;             // the walk's first cycle, unprinted
        show("held", 40);
        walk = 0;                              // cleared: the loop goes on from there
        show("loop", 60);
        walk = 1; target = 7'(pc + 7'd40);
        show("walk_tracking", 50);             // walking, the loop enabled: freq held
        target = 7'(pc + 7'd64);
        show("to_far", 10);
        rst_n = 0;                             // reset midway: code 0 at once
        show("in_reset", 3);
        rst_n = 1; en = 0; target = 7'd126;
        show("after_reset", 6);
        $display("done");
        $finish;
    end
endmodule
