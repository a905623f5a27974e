// Self-checking bench of retimer: half-words that change between clk1g edges, as the demux
// gives them, come out as 16-bit words with bit 0 the earliest, the falling edge's half-word
// first; data and error words stay paired.
`timescale 1ns/1ps
module retimer_tb;
    logic clk = 0, rst_n = 0;
    logic [7:0] qd = 'x, qe = 'x;
    logic [15:0] d, e;
    int fails = 0, words = 0;
    logic [7:0] hd [64], he [64];

    retimer dut (.clk, .rst_n, .rstn(rst_n), .qd, .qe, .d, .e);
    always #0.5 clk = ~clk;         // rises at 0.5 + n, falls at 1 + n

    initial begin
        for (int j = 0; j < 64; j++) begin
            hd[j] = 8'(j * 37 + 5);
            he[j] = ~8'(j * 11 + 3);
        end
        // released at 1.1 ns: the falling-edge synchroniser lets go at the fall at 3 ns
        #1.1 rst_n = 1;
        // half-word j is still around the edge at 4 + j/2 ns (j even: a falling edge) and
        // changes 250 ps after it, as q does between clk1g edges
        #2.65;
        for (int j = 0; j < 64; j++) begin
            qd = hd[j]; qe = he[j];
            #0.5;
        end
    end

    // At each rising edge from 4.5 ns the word of half-words 2m (fall at 4 + m) and 2m + 1
    // (rise at 4.5 + m) is on d, e (m = 0, 1, ...).
    initial begin
        #4.6;
        for (int m = 0; m < 31; m++) begin
            if (d !== {hd[2 * m + 1], hd[2 * m]} || e !== {he[2 * m + 1], he[2 * m]}) begin
                fails++;
                $display("FAIL: word %0d: d %h e %h, expected %h %h", m, d, e,
                         {hd[2 * m + 1], hd[2 * m]}, {he[2 * m + 1], he[2 * m]});
            end
            words++;
            #1;
        end
        if (fails == 0 && words == 31) $display("PASS retimer");
        else $display("FAIL retimer: %0d of %0d words", fails, words);
        $finish;
    end
endmodule
