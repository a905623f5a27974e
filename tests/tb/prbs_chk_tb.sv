// Self-checking bench of prbs_chk: clean PRBS7 locks with no errors, flipped bits count once
// each, the count clears, a garbled stream of either polarity and an inverted PRBS7 never lock,
// and a lock is dropped when the data turns to noise.
`timescale 1ns/1ps
module prbs_chk_tb;
    logic clk = 0, rst_n = 0, en = 1, clr = 0;
    logic [15:0] d = '0;
    logic locked;
    logic [15:0] errors;
    int fails = 0;
    logic [6:0] st;
    int unsigned seed;

    prbs_chk dut (.clk, .rst_n, .en, .clr, .d, .locked, .errors);
    always #0.5 clk = ~clk;

    // The next 16 bits of PRBS7 from the generator state st (as rx16/prbs.py: shift left, the
    // new bit is bit 6 XOR bit 5), bit 0 the earliest.
    function automatic logic [15:0] prbs_word();
        logic [15:0] w;
        for (int k = 0; k < 16; k++) begin
            w[k] = st[6] ^ st[5];
            st = {st[5:0], w[k]};
        end
        return w;
    endfunction

    task automatic check(input logic cond, input string what);
        if (!cond) begin
            fails++;
            $display("FAIL: %s (locked %0d, errors %0d)", what, locked, errors);
        end
    endtask

    task automatic restart();
        rst_n = 0; #2; @(negedge clk); rst_n = 1;
    endtask

    int first_lock;
    initial begin
        // 1. Clean PRBS7: locked after 7 words: the first primes the history, four are clean,
        // and a word's count is acted on two cycles after it comes.
        st = 7'h7f; restart();
        first_lock = -1;
        for (int w = 0; w < 200; w++) begin
            d = prbs_word();
            @(negedge clk);
            if (locked && first_lock < 0) first_lock = w;
        end
        check(first_lock == 6, $sformatf("clean PRBS7 locks in 7 words (took %0d)", first_lock + 1));
        check(errors == 0, "clean PRBS7 gives 0 errors");
        // 2. One flipped bit counts once; then two in one word count two.
        d = prbs_word() ^ 16'h0020; @(negedge clk);
        for (int w = 0; w < 20; w++) begin d = prbs_word(); @(negedge clk); end
        check(errors == 1, "one flipped bit counts 1");
        check(locked, "one flipped bit keeps the lock");
        d = prbs_word() ^ 16'h8001; @(negedge clk);
        for (int w = 0; w < 20; w++) begin d = prbs_word(); @(negedge clk); end
        check(errors == 3, "two more flipped bits count 3 in all");
        clr = 1; d = prbs_word(); @(negedge clk); clr = 0;
        for (int w = 0; w < 5; w++) begin d = prbs_word(); @(negedge clk); end
        check(errors == 0, "clr clears the count");
        // 3. Noise after lock drops the lock within a few words.
        seed = 7;
        for (int w = 0; w < 8; w++) begin d = 16'($urandom(seed)); @(negedge clk); end
        check(!locked, "noise drops the lock");
        // 4. Garbled streams of both polarities, and an inverted PRBS7, never lock.
        for (int pol = 0; pol < 2; pol++) begin
            restart(); seed = 12345;
            for (int w = 0; w < 2000; w++) begin
                d = 16'($urandom(seed)) ^ {16{pol[0]}};
                @(negedge clk);
                check(!locked, $sformatf("garbled stream, polarity %0d, never locks", pol));
                if (locked) break;
            end
        end
        restart(); st = 7'h11;
        for (int w = 0; w < 500; w++) begin
            d = ~prbs_word();
            @(negedge clk);
            check(!locked, "inverted PRBS7 never locks");
            if (locked) break;
        end
        // 5. Saturating count: three errors a word (under the unlock threshold) for 21850
        // words counts to 65535 and stops there.
        restart(); st = 7'h7f;
        for (int w = 0; w < 10; w++) begin d = prbs_word(); @(negedge clk); end
        check(locked, "locks again");
        for (int w = 0; w < 21844; w++) begin d = prbs_word() ^ 16'h0421; @(negedge clk); end
        repeat (2) begin d = prbs_word(); @(negedge clk); end   // a word's errors count two cycles later
        check(errors == 65532 && locked, "three errors a word count 3 each, lock kept");
        for (int w = 0; w < 6; w++) begin d = prbs_word() ^ 16'h0421; @(negedge clk); end
        check(errors == 16'hffff, "the count saturates at 65535");
        if (fails == 0) $display("PASS prbs_chk");
        else $display("FAIL prbs_chk: %0d checks", fails);
        $finish;
    end
endmodule
