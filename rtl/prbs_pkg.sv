// prbs_pkg: the PRBS recurrences, defined once for prbs_gen and prbs_chk.
//   sel 0: PRBS7   x^7  + x^6  + 1   b[n] = b[n-7]  ^ b[n-6]
//   sel 1: PRBS15  x^15 + x^14 + 1   b[n] = b[n-15] ^ b[n-14]
//   sel 2, 3: PRBS31 x^31 + x^28 + 1   b[n] = b[n-31] ^ b[n-28]
// h holds the last 31 bits, h[k] = b[n-1-k] (h[0] the newest).
package prbs_pkg;
    /* verilator lint_off UNUSEDSIGNAL */  // each polynomial taps two of the 31 bits
    function automatic logic prbs_next(input logic [30:0] h, input logic [1:0] s);
        case (s)
            2'd0:    prbs_next = h[6]  ^ h[5];    // b[n-7]  ^ b[n-6]
            2'd1:    prbs_next = h[14] ^ h[13];   // b[n-15] ^ b[n-14]
            default: prbs_next = h[30] ^ h[27];   // b[n-31] ^ b[n-28]
        endcase
    endfunction
    /* verilator lint_on UNUSEDSIGNAL */
endpackage
