* read column: one-cell bitline development
.option num_threads=1

.param tr=0.1n
VDD supply 0 {vdd}

* precharge off at 1 ns, then row 0 read, each through a driving inverter
VPRE pre_source 0 pwl(0 {vdd} 1n {vdd} {1n+tr} 0)
RPRE pre_source pre_in 500
XPREP PRE_B pre_in supply supply sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XPREN PRE_B pre_in 0 0 sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
VRWL rwl_source 0 pwl(0 {vdd} 1.3n {vdd} {1.3n+tr} 0)
RRWL rwl_source rwl_in 500
XRWP RWL0 rwl_in supply supply sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XRWN RWL0 rwl_in 0 0 sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u

* column: write lines idle high, footers on, other rows idle
XDUT RBL supply supply RWL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ supply supply supply supply supply supply supply supply supply supply supply supply supply supply supply supply
+ PRE_B supply 0 0 column

* next stage: the input devices of the AND-mode and NOR-mode amplifiers, tails off
XINA supply RBL tail_and 0 sg13_lv_nmos w=6u l=0.2u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XTA tail_and 0 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XINN supply RBL tail_nor 0 sg13_lv_nmos w=6u l=0.2u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XTN tail_nor 0 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* row 0 stores 0 (its port conducts), the other rows store 1
.ic v(xdut.xc0.q)=0 v(xdut.xc0.qb)={vdd}
.ic v(xdut.xc1.q)={vdd} v(xdut.xc1.qb)=0
.ic v(xdut.xc2.q)={vdd} v(xdut.xc2.qb)=0
.ic v(xdut.xc3.q)={vdd} v(xdut.xc3.qb)=0
.ic v(xdut.xc4.q)={vdd} v(xdut.xc4.qb)=0
.ic v(xdut.xc5.q)={vdd} v(xdut.xc5.qb)=0
.ic v(xdut.xc6.q)={vdd} v(xdut.xc6.qb)=0
.ic v(xdut.xc7.q)={vdd} v(xdut.xc7.qb)=0
.ic v(xdut.xc8.q)={vdd} v(xdut.xc8.qb)=0
.ic v(xdut.xc9.q)={vdd} v(xdut.xc9.qb)=0
.ic v(xdut.xc10.q)={vdd} v(xdut.xc10.qb)=0
.ic v(xdut.xc11.q)={vdd} v(xdut.xc11.qb)=0
.ic v(xdut.xc12.q)={vdd} v(xdut.xc12.qb)=0
.ic v(xdut.xc13.q)={vdd} v(xdut.xc13.qb)=0
.ic v(xdut.xc14.q)={vdd} v(xdut.xc14.qb)=0
.ic v(xdut.xc15.q)={vdd} v(xdut.xc15.qb)=0
.ic v(rbl)={vdd} v(pre_in)={vdd} v(pre_b)=0 v(rwl_in)={vdd} v(rwl0)=0

.tran 5p 3n 0 10p uic
.meas tran t_rwl when v(rwl0)={vdd/2} rise=1 td=1n
.meas tran rbl_start find v(rbl) when v(rwl0)={vdd/2} rise=1 td=1n
.meas tran t_drop90 when v(rbl)={vdd-0.09} fall=1 td=1n
.meas tran t_drop180 when v(rbl)={vdd-0.18} fall=1 td=1n
.meas tran drop90_ps param='(t_drop90-t_rwl)*1e12'
.meas tran drop180_ps param='(t_drop180-t_rwl)*1e12'
.end
