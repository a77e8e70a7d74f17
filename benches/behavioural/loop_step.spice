* Behavioural loop phase step

.param icp=14u r1=21.8k c1=32p c2=1.6p
.param kvco=300meg f0=800meg vlock=0.9 n=16 fref=50meg tref={1/fref}
.param perr0=1n cg=1p

.func frc(x) {x-floor(x)}
.func par(x) {frc(x)*(1-frc(x))/2}
.func fdiv(v) {(f0+kvco*(v-vlock))/n}

* Integrate fdiv phase against ref, in cycles
cphi phi 0 1n
bphi 0 phi i={1n*(fdiv(v(vctrl))-fref)}

* Pump through a tri-state PFD
* The pump charge is split into a smooth current and the time derivative of a
* continuous phase function. The derivative goes through a capacitor, so every
* up or down pulse delivers its exact charge whatever the time step.
bsmooth 0 vctrl i={icp*(-v(phi)-tref*(frc(time/tref+v(phi))-0.5)*(fdiv(v(vctrl))-fref))}
bgrid grid 0 v={icp*tref/cg*(par(time/tref)-par(time/tref+v(phi)))}
vsense grid gridc 0
cgrid gridc 0 {cg}
fpump 0 vctrl vsense 1

* Filter the pump current
rf1 vctrl vz {r1}
cf1 vz 0 {c1}
cf2 vctrl 0 {c2}

* Model the loop in the phase domain, in cycles
vin lin_in 0 dc 0 ac 1 pwl(0 0 1p {perr0*fref})
glin_pump 0 lin_vctrl lin_in lin_div {icp}
rl1 lin_vctrl lin_vz {r1}
cl1 lin_vz 0 {c1}
cl2 lin_vctrl 0 {c2}
rl_dc lin_vctrl 0 1e15
glin_vco 0 lin_vco lin_vctrl 0 {1n*kvco}
cl_vco lin_vco 0 1n
rl_vco lin_vco 0 1e15
elin_div lin_div 0 lin_vco 0 {1/n}

* Open the loop for the phase margin
vol ol_in 0 dc 0 ac 1
gol_pump 0 ol_vctrl ol_in 0 {icp}
ro1 ol_vctrl ol_vz {r1}
co1 ol_vz 0 {c1}
co2 ol_vctrl 0 {c2}
ro_dc ol_vctrl 0 1e15
gol_vco 0 ol_vco ol_vctrl 0 {1n*kvco}
co_vco ol_vco 0 1n
ro_vco ol_vco 0 1e15
eol_div ol_div 0 ol_vco 0 {1/n}

.ic v(phi)={-perr0*fref} v(vctrl)={vlock} v(vz)={vlock}
.options method=trap reltol=1e-4

.control
set num_threads=1
foreach error 1n -1n
  foreach gain 200meg 300meg 500meg
    alterparam kvco=$gain
    alterparam perr0=$error
    reset

    * Get bandwidth, peaking and margin
    echo "kvco $gain, step $error: linear model"
    ac dec 200 10k 100meg
    meas ac f3db when vdb(lin_div)=-3 fall=last
    meas ac peak_db max vdb(lin_div)
    meas ac fc when vdb(ol_div)=0 fall=last
    let phase_ol = cph(ol_div)*180/pi
    meas ac phase_fc find phase_ol when vdb(ol_div)=0 fall=last
    let f3db_mhz = f3db/1e6
    let fc_mhz = fc/1e6
    let pm_deg = 180 + phase_fc
    print f3db_mhz peak_db fc_mhz pm_deg

    * Run the step
    echo "kvco $gain, step $error: behavioural transient"
    tran 20n 12u 0 100p

    * Sample the error at each reference edge
    linearize v(phi) v(lin_in) v(lin_div)
    let pe = -v(phi)*20e-9
    let pel = (v(lin_in)-v(lin_div))*20e-9
    let pel[0] = pe[0]
    let sign = pe[0]/abs(pe[0])

    * Find the last sample outside 5 ps
    let last = length(pe) - 1
    let i = last
    while (abs(pe[i]) < 5e-12) & (i > 0)
      let i = i - 1
    end
    let settle_us = (i + 1)*20e-3
    let i = last
    while (abs(pel[i]) < 5e-12) & (i > 0)
      let i = i - 1
    end
    let settle_linear_us = (i + 1)*20e-3
    let overshoot_ps = -vecmin(sign*pe)*1e12
    let overshoot_linear_ps = -vecmin(sign*pel)*1e12
    let final_ps = pe[last]*1e12
    print settle_us settle_linear_us overshoot_ps overshoot_linear_ps final_ps
    wrdata step_{$gain}_{$error} pe pel
    setplot const
  end
end
.endc
.end
