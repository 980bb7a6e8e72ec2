botvcsel chain swing: bias and chain A from the mux's levels
* ------------------------------------------------------------------------------------------------
* chain_swing.sp: swing and delay along chain A
* ------------------------------------------------------------------------------------------------

* mux levels
.param vh={vdd} vl={vdd-0.4}

* supply, and the bias block with its ideal 100 uA reference
Vdd  vdd 0    {vdd}
Iref 0   iref 100u
Xb iref vdd ib_mux ib_a1 ib_a2 ib_a3 ib_a4 ib_b1 ib_b2 ib_b3 ib_b4 iref_dac iref_bias iref_md bias_ok vdd 0 bias
* unused outputs into diodes like their blocks' own
XDmux ib_mux ib_mux 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDb1 ib_b1 ib_b1 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XDb2 ib_b2 ib_b2 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XDb3 ib_b3 ib_b3 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XDb4 ib_b4 ib_b4 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XDdac iref_dac iref_dac 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2

* input, 40 ps edges from 1 ns: 0000 10101010 11001100 11110000 11110000 1010
Vip in_p 0 PWL(
+ 0 {vl} 2230p {vl} 2270p {vh} 2542.5p {vh}
+ 2582.5p {vl} 2855p {vl} 2895p {vh} 3167.5p {vh}
+ 3207.5p {vl} 3480p {vl} 3520p {vh} 3792.5p {vh}
+ 3832.5p {vl} 4105p {vl} 4145p {vh} 4417.5p {vh}
+ 4457.5p {vl} 4730p {vl} 4770p {vh} 5355p {vh}
+ 5395p {vl} 5980p {vl} 6020p {vh} 6605p {vh}
+ 6645p {vl} 7230p {vl} 7270p {vh} 8480p {vh}
+ 8520p {vl} 9730p {vl} 9770p {vh} 10980p {vh}
+ 11020p {vl} 12230p {vl} 12270p {vh} 12542.5p {vh}
+ 12582.5p {vl} 12855p {vl} 12895p {vh} 13167.5p {vh}
+ 13207.5p {vl})
Vin in_n 0 PWL(
+ 0 {vh} 2230p {vh} 2270p {vl} 2542.5p {vl}
+ 2582.5p {vh} 2855p {vh} 2895p {vl} 3167.5p {vl}
+ 3207.5p {vh} 3480p {vh} 3520p {vl} 3792.5p {vl}
+ 3832.5p {vh} 4105p {vh} 4145p {vl} 4417.5p {vl}
+ 4457.5p {vh} 4730p {vh} 4770p {vl} 5355p {vl}
+ 5395p {vh} 5980p {vh} 6020p {vl} 6605p {vl}
+ 6645p {vh} 7230p {vh} 7270p {vl} 8480p {vl}
+ 8520p {vh} 9730p {vh} 9770p {vl} 10980p {vl}
+ 11020p {vh} 12230p {vh} 12270p {vl} 12542.5p {vl}
+ 12582.5p {vh} 12855p {vh} 12895p {vl} 13167.5p {vl}
+ 13207.5p {vh})

* chain A
Xc1 in_p in_n a1p a1n ib_a1 vdd 0 cml_buf m=1
Xc2 a1p a1n a2p a2n ib_a2 vdd 0 cml_buf m=2
Xc3 a2p a2n a3p a3n ib_a3 vdd 0 cml_buf m=4
Xpd a3p a3n op on ib_a4 vdd 0 predrv_deg
* predriver load, 280 fF a side (pair gates ~250 fF and ~30 fF wire)
Cop op 0 280f
Con on 0 280f

* operating point and transient
.control
set num_threads=1
* headroom at the operating point (in_p low): each tail's VDS against its VDSAT
op
print v(xc1.cs) @m.xc1.xmt.msky130_fd_pr__nfet_01v8[vdsat] v(xc2.cs) @m.xc2.xmt.msky130_fd_pr__nfet_01v8[vdsat] v(xc3.cs) @m.xc3.xmt.msky130_fd_pr__nfet_01v8[vdsat] v(xpd.sp) v(xpd.sn) @m.xpd.xmtp.msky130_fd_pr__nfet_01v8[vdsat]
tran 1p 13.5n
wrdata chain_swing.txt v(in_p) v(in_n) v(a1p) v(a1n) v(a2p) v(a2n) v(a3p) v(a3n) v(op) v(on) i(vdd)
.endc
.end
