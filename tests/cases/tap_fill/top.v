// D = A | B | C from two completion nodes; tests/test_tap_fill.py places it with taps and fill.
module top (A, B, C, D);
    input A, B, C;
    output D;
    wire N;

    ifr_cdone first (.CT(A), .CF(B), .D(N));
    ifr_cdone second (.CT(N), .CF(C), .D(D));
endmodule
