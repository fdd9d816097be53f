wiltune power-down bench
* The macro wakes to a fixed code, then EN falls. EN low forces code 0, so the
* power-down figures need no trim, and bank, VTUNE and TRIM only set the awake state.

.include $ROOT/build/layout/wt_core_wires.spice
.include $ROOT/spice/wt_ind.spice
.include $ROOT/spice/wt_rf.spice
.include $ROOT/spice/wt_seq_io.spice
.include $ROOT/spice/wiltune.spice

* awake at code 31 from 20 ns, EN falls once READY has been high 400 ns
.param bank=4 vtune=0.86 bw=1 cw=2 trim=31 trim_next=31 t_step=1
.param t_en=20n t_ready={t_en+(2+16+trim+1)*25n} t_off={t_ready+400n} t_stop={t_off+4u}
.param t_rf=1 a1=0 a2=0 f1=2.44g f2=2.34g phase2=0 iref_ua=20
.include $ROOT/benches/macro_tran.inc

* off window, the last microsecond in two halves
.param off_start={t_stop-1u} off_middle={t_stop-0.5u} on_start={t_off-105n} on_stop={t_off-5n}

* The step is held at 1 ns once awake. No RF is applied and the figures are
* window averages of bias and leakage currents, which a 100 ps step gave alike.
.tran 1n {t_stop} 0 1n

* awake before EN falls
.meas tran ready_on_v min v(ready) from={on_start} to={on_stop}
.meas tran ivdda_on avg i(vdda) from={on_start} to={on_stop}
.meas tran iiref_on avg i(viref) from={on_start} to={on_stop}

* off after EN falls
.meas tran biasen_off_v max v(xwt.biasen) from={off_start} to={t_stop}
.meas tran nt_off_v max v(xwt.xrf.nt) from={off_start} to={t_stop}
.meas tran mute_off_v min v(xwt.mute) from={off_start} to={t_stop}
.meas tran ready_off_v max v(ready) from={off_start} to={t_stop}

* supply and reference pin currents with EN low
.meas tran ivdda_avg avg i(vdda) from={off_start} to={t_stop}
.meas tran iiref_avg avg i(viref) from={off_start} to={t_stop}
.meas tran ivddd_avg avg i(vddd) from={off_start} to={t_stop}
.meas tran viref_v avg v(iref) from={off_start} to={t_stop}
.meas tran ivdda_early avg i(vdda) from={off_start} to={off_middle}
.meas tran ivdda_late avg i(vdda) from={off_middle} to={t_stop}

* Count both pins as they flow, VDDA out of its source and IREF into the pin
.meas tran ipd_ua param='1e6*(abs(ivdda_avg)+abs(iiref_avg))'
.meas tran ivdda_ua param='-1e6*ivdda_avg'
.meas tran iiref_ua param='1e6*iiref_avg'
.meas tran ivddd_ua param='-1e6*ivddd_avg'
.meas tran ipd_rise_ua param='1e6*(abs(ivdda_late)-abs(ivdda_early))'
.meas tran ivdda_on_ma param='-1e3*ivdda_on'
.meas tran iiref_on_ua param='1e6*iiref_on'

.end
