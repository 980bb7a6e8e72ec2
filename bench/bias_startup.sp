botvcsel bias start-up: bias_en low 200 ns, then high
* ------------------------------------------------------------------------------------------------
* bias_startup.sp: bias block start-up from bias_en
* ------------------------------------------------------------------------------------------------
* The run must give iref_ua (100, or 0 for the run without a reference), which has no default.

* supply, and the off-chip reference beside its pin
Vdd   vdd  0    {vdd}
Iref  0    iref {iref_ua*1u}
Ciref iref 0    1p

* bias_en from the logic through buf_4
Ven bias_en_logic 0 PWL(0 0 200n 0 201n {vdd})
Xbuf_en bias_en_logic 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_4

* bias block
Xb iref bias_en ib_mux ib_a1 ib_a2 ib_a3 ib_a4 ib_b1 ib_b2 ib_b3 ib_b4 iref_dac iref_bias iref_md bias_ok
+ vdd 0 bias

* loads: each output into its receiving block's diode, read in a 0 V source
Vmux ib_mux dmux 0
XDmux dmux dmux 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Va1 ib_a1 da1 0
XDa1 da1 da1 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
Va2 ib_a2 da2 0
XDa2 da2 da2 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
Va3 ib_a3 da3 0
XDa3 da3 da3 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
Va4 ib_a4 da4 0
XDa4 da4 da4 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
Vb1 ib_b1 db1 0
XDb1 db1 db1 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
Vb2 ib_b2 db2 0
XDb2 db2 db2 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
Vb3 ib_b3 db3 0
XDb3 db3 db3 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
Vb4 ib_b4 db4 0
XDb4 db4 db4 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
Vdac iref_dac ddac 0
XDdac ddac ddac 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2
Vbdac iref_bias dbdac 0
XDbdac dbdac dbdac 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2
Vmd iref_md dmd 0
XDmd dmd dmd 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2

* bias_ok into one logic input
Cok bias_ok 0 5f

* transient
.control
set num_threads=1
tran 0.2n 1.4u
wrdata startup.txt v(bias_en) v(bias_ok) i(vmux) i(va1) i(va2) i(va3) i(va4) i(vb1) i(vb2) i(vb3) i(vb4) i(vdac) i(vbdac) i(vmd) i(vdd) v(xb.pg) v(xb.vfb) v(xb.ca) v(xb.cb)
.endc
.end
