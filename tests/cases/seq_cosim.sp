Wiltune sequencer wake-up under d_cosim

.param vdd=1.2
.param period=25n

* Kit models
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/seq/wt_seq_io.spice

* Supply
vvddd vddd 0 {vdd}

* Enable and 40 MHz clock
* EN rises in the low phase of CLK, away from a rising edge.
ven en_source 0 pulse(0 {vdd} 115n 100p 100p 10u 20u)
ren en_source en 50
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p {0.5*period-100p} {period})
rclk clk_source clk 50

* Trim code 45
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 {vdd}
vtrim4 trim4 0 0
vtrim5 trim5 0 {vdd}

* Sequencer
xseq en clk trim0 trim1 trim2 trim3 trim4 trim5
+ biasen code0 code1 code2 code3 code4 code5 mute ready vddd 0 wt_seq_io

* Output loads
cbiasen biasen 0 20f
ccode0 code0 0 20f
ccode1 code1 0 20f
ccode2 code2 0 20f
ccode3 code3 0 20f
ccode4 code4 0 20f
ccode5 code5 0 20f
cmute mute 0 20f
cready ready 0 20f

.option num_threads=1
.tran 10p 3u 0 100p

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1
save en clk biasen code0 code1 code2 code3 code4 code5 mute ready

* Link the compiled RTL
* The wrapper opens wt_seq_io.vvp in the current directory, so a link is
* placed here for the run. d_cosim can hang on a missing file, so a
* generated script quits first in that case.
setcs seqfile = "$inputdir/../../build/seq/wt_seq_cosim.vvp"
shell test -r "$seqfile" || echo "seq_cosim: $seqfile is missing, run make first"
shell (echo '*ng_script'; echo 'shell rm -f seq_check.ngs'; test -r "$seqfile" || echo 'quit 1') | dd of=seq_check.ngs status=none
source seq_check.ngs
shell ln -sf "$seqfile" wt_seq_io.vvp
run
shell rm -f wt_seq_io.vvp

* Wake-up time
let t_en = -1
let t_ready = -1
meas tran t_en when v(en)=0.6 rise=1
meas tran t_ready when v(ready)=0.6 rise=1
if t_en < 0 or t_ready < 0
  echo "seq_cosim: EN or READY never rose"
  quit 1
end
let ready_us = t_ready / 1u
let wake_us = (t_ready - t_en) / 1u

* Code at the end
let threshold = 0.6
let code_end = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  let level = -1
  meas tran level find v(code$bit) at=2.99u
  if level < -0.5
    echo "seq_cosim: CODE$bit not measured"
    quit 1
  end
  let code_end = code_end + weight * (level gt threshold)
  let weight = 2 * weight
end

* Clock edges from EN to READY
let count = length(time)
let clock_high = v(clk) gt threshold
let rising = clock_high[1, count - 1] gt clock_high[0, count - 2]
let after_en = time[1, count - 1] ge t_en
let before_ready = time[1, count - 1] le t_ready
let cycles = floor(mean(rising and after_en and before_ready) * (count - 1) + 0.5)

echo "ready_us = $&ready_us"
echo "wake_us = $&wake_us"
echo "code_end = $&code_end"
echo "cycles = $&cycles"

* Check against the RTL
* The RTL raises READY on clock edge 19 + TRIM after EN, so 64 for 45.
if code_end ne 45 or cycles ne 64
  echo "seq_cosim: expected code_end = 45 and cycles = 64"
  quit 1
end
.endc

.end
