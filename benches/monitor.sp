Weylock jitter monitor bench

* run settings
.param cal=0
.param en=1
.param code_first=56
.param code_step=1
.param code_count=16
.param cal_stop=150n
.param sample_cycles=33
.param code=64
.csparam cal_mode={cal}
.csparam first={code_first}
.csparam step={code_step}
.csparam count={code_count}
.csparam cal_tstop={cal_stop}
.csparam sample_tstop={10n+20n*sample_cycles}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias block with its other outputs loaded
xbias icp ivco imon vpre0 vpre1 vpre2 vdd vss bias
xlicp icp icp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xlivco ivco ivco vss vss sky130_fd_pr__nfet_01v8 w=2 l=1

* reference clock, rising at 10 ns + 20 ns k
vrefs refs 0 pulse(0 {vdd} 9.975n 50p 50p 9.95n 20n)
xrefp1 refb refs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xrefn1 refb refs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xrefp2 ref refb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xrefn2 ref refb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15

* divider output from fdiv.pwl (time and level 0 or 1), held low in calibration
* Edge k of fdiv rises at 10 ns + 20 ns k plus its displacement. Edge 0 is a warm-up edge
* without displacement, because the first cycle after the operating point is offset by
* 20 to 30 ps. Sample k is q just before reference edge k + 1.
afdiv %v([fdivs]) fdiv_file
.model fdiv_file filesource (file="fdiv.pwl" amploffset=[0] amplscale=[{vdd*(1-cal)}] timeoffset=0 timescale=1 timerelative=false amplstep=false)
xfdivp1 fdivb fdivs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xfdivn1 fdivb fdivs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xfdivp2 fdiv fdivb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xfdivn2 fdiv fdivb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15

* calibration closes the ring 2 ns after the start
* Periods are read after 20 ns, once the ring and its bias have settled.
vcals cals 0 pwl(0 0 2n 0 2.05n {vdd*cal})
xcalp1 calb cals vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xcaln1 calb cals vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xcalp2 cal calb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xcaln2 cal calb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15

* static controls from the logic
ven en 0 {vdd*en}
vd0 d0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd4 d4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vd5 d5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vd6 d6 0 {vdd*(floor(code/64)-2*floor(code/128))}

* monitor under test
xmon ref fdiv en cal d0 d1 d2 d3 d4 d5 d6 imon q mon_clk vdd vss monitor

* logic inputs as loads
xlqp qload q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xlqn qload q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xlcp cload mon_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xlcn cload mon_clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.control
set num_threads=1
option method=trap
let code = first
let last = first + step * (count - 1)
while code <= last
  alterparam code = $&code
  reset
  set tag = "$&code"
  if cal_mode > 0
    echo "code $tag: calibration run"
    tran 20p $&cal_tstop 0 20p
    wrdata mon_cal_{$tag}.txt v(xmon.ring) v(mon_clk)
  else
    echo "code $tag: sampling run"
    tran 100p $&sample_tstop 0 100p
    wrdata mon_q_{$tag}.txt v(q) v(ref) v(fdiv)
  end
  let code = code + step
end
echo "monitor bench done"
.endc
.end
