OTA differential and common-mode loop gain in both clock phases, test mux off and on
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/whasel.spice

* One copy of the modulator per configuration, at static phases: ph = 1 holds (Cf1, Cf2
* and Cw sample the outputs), ph = 2 transfers (Cs1, Cs2, Cf1 and Cf2 load the summing
* nodes); mux = 1 routes outp to the pad. The OTA is ota_cmbreak, the OTA's own netlist
* with its sink gates moved to ctrl_gate behind the common-mode probe.
.subckt stbcfg vdd vcmref vrefpref vrefnref ph=1 mux=0
rcm vcmref vcm 50
rrp vrefpref vrefp 50
rrn vrefnref vrefn 50
ibias vdd ibias dc 1u
xota inp_ota inn_ota outp outn vcm ibias p1 p1b p2 p2b vdd 0 ota_cmbreak

* STATIC PHASES
* The comparators stay in reset, which changes their input capacitance very little.
vph1 ph1s 0 {vdd*(2-ph)}
vph2 ph2s 0 {vdd*(ph-1)}
vlo los 0 0
vhi his 0 {vdd}
rphi1 ph1s phi1 200
rphi1e ph1s phi1e 200
rphi2 ph2s phi2 200
rphi2e ph2s phi2e 200
rlatch los latch 200
rdec los dec 200
reven his even 200
rrst his rst_n 200
rsel0 his sel0 200
rsel1 los sel1 200
rsel2 los sel2 200
rseld0 his seld0 200
rseld1 los seld1 200
rseld2 los seld2 200
rfirst los first 200
vten tens 0 {vdd*mux}
rten tens test_en 200
rtsel his test_sel 200
vin vin 0 0.6
rinp vin inp 200
rinn vin inn 200

xload gp gn outp outn vcm ibias p1 p1b p2 p2b inp inn vrefp vrefn
+ phi1 phi1e phi2 phi2e latch dec even rst_n sel0 sel1 sel2 seld0 seld1 seld2 first
+ test_en test_sel atest therm0 therm1 therm2 dwa_clk dwa_dec vdd 0 whasel_network
cpad atest 0 2p
rpad atest 0 10meg

* DIFFERENTIAL BREAK AT THE OTA INPUTS
* Double injection (Middlebrook): x side is the OTA input, y side the summing node.
vzp inn_ota gp dc 0 ac 0
izp 0 inn_ota dc 0 ac 0
vzn inp_ota gn dc 0 ac 0
izn 0 inp_ota dc 0 ac 0

* DC ANCHORS
* The inductors are shorts at DC and open above a few hertz, and at the solution each
* carries only leakage. lfb sets the differential DC point with the summing nodes at
* vcm, as reset leaves them. lcm holds the switched-capacitor CMFB node where the CMFB
* settles, ctrl = v(ibias) + vout_cm - vcm. In phase 2, lcx holds the disconnected
* phase-1 Miller plates at the voltage they keep from phase 1; without it the DC solution
* fails.
bfbp dcp 0 v = v(vcm) + 0.5*(v(outp) - v(outn))
bfbn dcn 0 v = v(vcm) - 0.5*(v(outp) - v(outn))
rfbp dcp dcpl 1meg
rfbn dcn dcnl 1meg
lfbp dcpl gp 1e12
lfbn dcnl gn 1e12
bcm ctrlset 0 v = v(ibias) + 0.5*(v(outp) + v(outn)) - v(vcm)
rcmset ctrlset ctrlsetl 1meg
lcm ctrlsetl xota.ctrl 1e12
* The summing nodes of the quantizer float while phi2e is low; without these anchors
* the comparators in reset leave the DC solution undecided in some mismatch samples.
lsump xload.sump vcm 1e12
lsumn xload.sumn vcm 1e12
.if (ph == 2)
lcxa xota.mxa xota.ma 1e12
lcxb xota.mxb xota.mb 1e12
.endif
.ends stbcfg

* Plates behind open switches have no DC path, and with 1 Tohm a plate is held only by
* switch leakage, which left some mismatch samples without a DC solution. rshunt gives
* every node 10 Gohm to ground, under 0.12 nA at 1.2 V.
.option rshunt=1e10

vdd vdd 0 {vdd}
vcm vcmref 0 0.6
vrp vrefpref 0 1.05
vrn vrefnref 0 0.15
x1 vdd vcmref vrefpref vrefnref stbcfg ph=1 mux=0
x2 vdd vcmref vrefpref vrefnref stbcfg ph=1 mux=1
x3 vdd vcmref vrefpref vrefnref stbcfg ph=2 mux=0
x4 vdd vcmref vrefpref vrefnref stbcfg ph=2 mux=1
.nodeset v(x1.outp)=0.6 v(x1.outn)=0.6 v(x1.gp)=0.6 v(x1.gn)=0.6 v(x1.xota.ctrl)=0.4 v(x1.xota.xa)={vdd-0.5} v(x1.xota.xb)={vdd-0.5}
.nodeset v(x2.outp)=0.6 v(x2.outn)=0.6 v(x2.gp)=0.6 v(x2.gn)=0.6 v(x2.xota.ctrl)=0.4 v(x2.xota.xa)={vdd-0.5} v(x2.xota.xb)={vdd-0.5}
.nodeset v(x3.outp)=0.6 v(x3.outn)=0.6 v(x3.gp)=0.6 v(x3.gn)=0.6 v(x3.xota.ctrl)=0.4 v(x3.xota.xa)={vdd-0.5} v(x3.xota.xb)={vdd-0.5}
.nodeset v(x4.outp)=0.6 v(x4.outn)=0.6 v(x4.gp)=0.6 v(x4.gn)=0.6 v(x4.xota.ctrl)=0.4 v(x4.xota.xa)={vdd-0.5} v(x4.xota.xb)={vdd-0.5}

.control
set names = ( phi1_mux_off phi1_mux_on phi2_mux_off phi2_mux_on )

* OPERATING POINT
* A copy whose output common mode is not near vcm did not reach the intended DC point.
op
foreach k 1 2 3 4
  let vocm{$k} = 0.5*(v(x{$k}.outp) + v(x{$k}.outn))
  let vo = vocm{$k}
  echo "vout_cm_$names[$k]_v = $&vo"
end

* DIFFERENTIAL VOLTAGE INJECTION
foreach c x1 x2 x3 x4
  alter @v.{$c}.vzp[acmag] = 1
  alter @v.{$c}.vzn[acmag] = 1
  alter @v.{$c}.vzn[acphase] = 180
end
ac dec 20 100 1g
foreach k 1 2 3 4
  let tv{$k} = -(v(x{$k}.gp) - v(x{$k}.gn))/(v(x{$k}.inn_ota) - v(x{$k}.inp_ota))
end

* DIFFERENTIAL CURRENT INJECTION
foreach c x1 x2 x3 x4
  alter @v.{$c}.vzp[acmag] = 0
  alter @v.{$c}.vzn[acmag] = 0
  alter @i.{$c}.izp[acmag] = 1
  alter @i.{$c}.izn[acmag] = 1
  alter @i.{$c}.izn[acphase] = 180
end
ac dec 20 100 1g
foreach k 1 2 3 4
  let iy = i(v.x{$k}.vzp) - i(v.x{$k}.vzn)
  let ti = iy/(2 - iy)
  let tv = ac1.tv{$k}
  let td{$k} = (tv*ti - 1)/(tv + ti + 2)
end

* COMMON-MODE VOLTAGE INJECTION
* x side is the sink gates (ctrl_gate), y side the sensing node ctrl.
foreach c x1 x2 x3 x4
  alter @i.{$c}.izp[acmag] = 0
  alter @i.{$c}.izn[acmag] = 0
  alter @v.{$c}.xota.vcmbreak[acmag] = 1
end
ac dec 20 100 1g
foreach k 1 2 3 4
  let tv{$k} = -v(x{$k}.xota.ctrl)/v(x{$k}.xota.ctrl_gate)
end

* COMMON-MODE CURRENT INJECTION
foreach c x1 x2 x3 x4
  alter @v.{$c}.xota.vcmbreak[acmag] = 0
  alter @i.{$c}.xota.icmbreak[acmag] = 1
end
ac dec 20 100 1g
foreach k 1 2 3 4
  let iy = i(v.x{$k}.xota.vcmbreak)
  let ti = iy/(1 - iy)
  let tv = ac3.tv{$k}
  let tc{$k} = (tv*ti - 1)/(tv + ti + 2)
end
foreach k 1 2 3 4
  let td{$k} = ac2.td{$k}
end

* LOOP GAIN CURVES
* Written for the datasheet's plot, test mux off.
let phi1_db = db(td1)
let phi1_deg = cph(td1)*180/pi
let phi2_db = db(td3)
let phi2_deg = cph(td3)*180/pi
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt phi1_db phi1_deg phi2_db phi2_deg

* PHASE MARGIN
* The margin is the worst over every unity crossing. A loop with no crossing, with
* positive feedback at low frequency or off its DC point reports 0.
set kinds = ( d c )
set prefix = ( pm cm_pm )
let worstd = 1000
let worstc = 1000
foreach i 1 2
  set kind = $kinds[$i]
  foreach k 1 2 3 4
    let t = t{$kind}{$k}
    let mg = mag(t)
    let ph = cph(t)*180/pi
    let npts = length(mg)
    let pm = 0
    let best = 1000
    let fc = 0
    let ncross = 0
    let j = 0
    while j < npts - 1
      let m0 = mg[j]
      let m1 = mg[j+1]
      if ((m0 ge 1) & (m1 lt 1)) | ((m0 lt 1) & (m1 ge 1))
        let fr = log10(m0)/(log10(m0) - log10(m1))
        let pmj = 180 + ph[j] + fr*(ph[j+1] - ph[j])
        if pmj lt best
          let best = pmj
          let fc = 10^(log10(frequency[j]) + fr*(log10(frequency[j+1]) - log10(frequency[j])))/1e6
        end
        let ncross = ncross + 1
      end
      let j = j + 1
    end
    let dcok = abs(op1.vocm{$k} - 0.6) lt 0.1
    if (ncross gt 0) & (abs(ph[0]) le 90) & (dcok gt 0)
      let pm = best
    end
    let t0 = db(mg[0])
    echo "$prefix[$i]_$names[$k]_deg = $&pm"
    echo "$prefix[$i]_crossover_$names[$k]_mhz = $&fc"
    echo "$prefix[$i]_loop_gain_100hz_$names[$k]_db = $&t0"
    let worst = worst{$kind}
    if pm lt worst
      let worst{$kind} = pm
    end
  end
end
echo "pm_deg = $&worstd"
echo "cm_pm_deg = $&worstc"
.endc
.end
