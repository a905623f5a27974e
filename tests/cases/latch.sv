// A transparent latch, for the test that the logic's synthesis check finds latches.
module latch_case (
    input  logic en,
    input  logic d,
    output logic q
);
    always @* if (en) q = d;
endmodule
