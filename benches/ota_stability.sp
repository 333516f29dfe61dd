OTA differential and common-mode loop gain in both clock phases, test mux off and on

* One resonator copy per configuration: ph = 1 holds (Cf1, Cf2 and Cw sample the outputs),
* ph = 2 transfers (Cs1, Cs2, Cf1 and Cf2 load the summing nodes); mux = 1 routes outp to
* the pad. Each copy has its own reference resistors, so the copies do not couple.
.subckt stbcfg vdd vcmref ph=1 mux=0
rcm vcmref vcm 200
ibias 0 ibias dc 1u
vp1 p1s 0 {vdd*(2-ph)}
vp1b p1bs 0 {vdd*(ph-1)}
vp2 p2s 0 {vdd*(ph-1)}
vp2b p2bs 0 {vdd*(2-ph)}
rp1 p1s p1 200
rp1b p1bs p1b 200
rp2 p2s p2 200
rp2b p2bs p2b 200
xdut inp inn outp outn vcm ibias p1 p1b p2 p2b vdd 0 ota

* DIFFERENTIAL BREAK AT THE OTA INPUTS
* Double injection (Middlebrook): x side is the OTA input, y side the summing node.
vzp inn gp dc 0 ac 0
izp 0 inn dc 0 ac 0
vzn inp gn dc 0 ac 0
izn 0 inp dc 0 ac 0

* COMMON-MODE BREAK IN THE CMFB CAPACITORS
* The series resistor inside each CMFB capacitor is opened by alter and these probes take
* its place, so every path from the outputs into ctrl is cut. In phase 2, C2 is off the
* outputs and needs no probe.
vc1a xdut.ctrl xdut.xc1a.1 dc 0 ac 0
vc1b xdut.ctrl xdut.xc1b.1 dc 0 ac 0
.if (ph == 1)
vc2a xdut.ta xdut.xc2a.1 dc 0 ac 0
vc2b xdut.tb xdut.xc2b.1 dc 0 ac 0
.endif
icm 0 xdut.ctrl dc 0 ac 0

* DC ANCHORS
* The inductors are shorts at DC and open above a few hertz, and at the solution each
* carries only gate and junction leakage. lfb sets the differential DC point with the
* summing nodes at vcm common mode, as reset leaves them. lcm holds the switched-capacitor
* CMFB node ctrl where the CMFB settles, ctrl = v(ibias) + vout_cm - vcm. In phase 2, lcx
* holds the disconnected phase-1 Miller plates at the voltage they keep from phase 1. The
* 1 MOhm resistors stop a false solution with ctrl below ground during the DC solve.
bfbp dcp 0 v = v(vcm) + 0.5*(v(outp) - v(outn))
bfbn dcn 0 v = v(vcm) - 0.5*(v(outp) - v(outn))
rfbp dcp dcpl 1meg
rfbn dcn dcnl 1meg
lfbp dcpl gp 1e12
lfbn dcnl gn 1e12
bcm ctrlset 0 v = v(ibias) + 0.5*(v(outp) + v(outn)) - v(vcm)
rcmset ctrlset ctrlsetl 1meg
lcm ctrlsetl xdut.ctrl 1e12
.if (ph == 2)
lcxa xdut.mxa xdut.ma 1e12
lcxb xdut.mxb xdut.mb 1e12
.endif

* INTEGRATING CAPACITORS
xcip gp outp cap_cmim w=44.72u l=44.72u
xcin gn outn cap_cmim w=44.72u l=44.72u
xbip outp 0 cparasitic c=45f
xbin outn 0 cparasitic c=45f
xsump gp 0 cparasitic c=60f
xsumn gn 0 cparasitic c=60f
xwirep outp 0 cparasitic c=30f
xwiren outn 0 cparasitic c=30f

.if (ph == 1)
* PHASE 1 LOAD
xcf1p vcm outp cap_cmim w=44.72u l=44.72u
xcf2p vcm outp cap_cmim w=44.72u l=44.72u
xcwp vcm outp cap_cmim w=20u l=20u
xcf1n vcm outn cap_cmim w=44.72u l=44.72u
xcf2n vcm outn cap_cmim w=44.72u l=44.72u
xcwn vcm outn cap_cmim w=20u l=20u
xbsp outp 0 cparasitic c=99f
xbsn outn 0 cparasitic c=99f
.else
* PHASE 2 LOAD
xcs1p gp vcm cap_cmim w=35.5u l=35.5u
xcs2p gp vcm cap_cmim w=25.03u l=25.03u
xcf1p gp vcm cap_cmim w=44.72u l=44.72u
xcf2p gp vcm cap_cmim w=44.72u l=44.72u
xcs1n gn vcm cap_cmim w=35.5u l=35.5u
xcs2n gn vcm cap_cmim w=25.03u l=25.03u
xcf1n gn vcm cap_cmim w=44.72u l=44.72u
xcf2n gn vcm cap_cmim w=44.72u l=44.72u
.endif

* TEST MUX AND PAD
vten tens 0 {vdd*mux}
vtsel tsels 0 {vdd}
rten tens ten 200
rtsel tsels tsel 200
xmux outp outn ten tsel atest vdd 0 testmux
cpad atest 0 2p
rpad atest 0 10meg
.ends stbcfg

vdd vdd 0 {vdd}
vcm vcmref 0 0.6
x1 vdd vcmref stbcfg ph=1 mux=0
x2 vdd vcmref stbcfg ph=1 mux=1
x3 vdd vcmref stbcfg ph=2 mux=0
x4 vdd vcmref stbcfg ph=2 mux=1
.nodeset v(x1.outp)=0.6 v(x1.outn)=0.6 v(x1.gp)=0.6 v(x1.gn)=0.6 v(x1.xdut.ctrl)=0.4 v(x1.xdut.xa)={vdd-0.5} v(x1.xdut.xb)={vdd-0.5} v(x1.xdut.cmx)={vdd-0.5} v(x1.xdut.tail)=0.3
.nodeset v(x2.outp)=0.6 v(x2.outn)=0.6 v(x2.gp)=0.6 v(x2.gn)=0.6 v(x2.xdut.ctrl)=0.4 v(x2.xdut.xa)={vdd-0.5} v(x2.xdut.xb)={vdd-0.5} v(x2.xdut.cmx)={vdd-0.5} v(x2.xdut.tail)=0.3
.nodeset v(x3.outp)=0.6 v(x3.outn)=0.6 v(x3.gp)=0.6 v(x3.gn)=0.6 v(x3.xdut.ctrl)=0.4 v(x3.xdut.xa)={vdd-0.5} v(x3.xdut.xb)={vdd-0.5} v(x3.xdut.cmx)={vdd-0.5} v(x3.xdut.tail)=0.3
.nodeset v(x4.outp)=0.6 v(x4.outn)=0.6 v(x4.gp)=0.6 v(x4.gn)=0.6 v(x4.xdut.ctrl)=0.4 v(x4.xdut.xa)={vdd-0.5} v(x4.xdut.xb)={vdd-0.5} v(x4.xdut.cmx)={vdd-0.5} v(x4.xdut.tail)=0.3

.control
set num_threads=1
set names = ( phi1_mux_off phi1_mux_on phi2_mux_off phi2_mux_on )
foreach c x1 x2 x3 x4
  alter r.{$c}.xdut.xc1a.r1 = 1e15
  alter r.{$c}.xdut.xc1b.r1 = 1e15
end
foreach c x1 x2
  alter r.{$c}.xdut.xc2a.r1 = 1e15
  alter r.{$c}.xdut.xc2b.r1 = 1e15
end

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
  let tv{$k} = -(v(x{$k}.gp) - v(x{$k}.gn))/(v(x{$k}.inn) - v(x{$k}.inp))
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
foreach c x1 x2 x3 x4
  alter @i.{$c}.izp[acmag] = 0
  alter @i.{$c}.izn[acmag] = 0
  alter @v.{$c}.vc1a[acmag] = 1
  alter @v.{$c}.vc1b[acmag] = 1
end
foreach c x1 x2
  alter @v.{$c}.vc2a[acmag] = 1
  alter @v.{$c}.vc2b[acmag] = 1
end
ac dec 20 100 1g
foreach k 1 2 3 4
  let tv{$k} = -(v(x{$k}.xdut.ctrl) - 1)/v(x{$k}.xdut.ctrl)
end

* COMMON-MODE CURRENT INJECTION
foreach c x1 x2 x3 x4
  alter @v.{$c}.vc1a[acmag] = 0
  alter @v.{$c}.vc1b[acmag] = 0
  alter @i.{$c}.icm[acmag] = 1
end
foreach c x1 x2
  alter @v.{$c}.vc2a[acmag] = 0
  alter @v.{$c}.vc2b[acmag] = 0
end
ac dec 20 100 1g
foreach k 1 2
  let iy = i(v.x{$k}.vc1a) + i(v.x{$k}.vc1b) + i(v.x{$k}.vc2a) + i(v.x{$k}.vc2b)
  let ti = iy/(1 - iy)
  let tv = ac3.tv{$k}
  let tc{$k} = (tv*ti - 1)/(tv + ti + 2)
end
foreach k 3 4
  let iy = i(v.x{$k}.vc1a) + i(v.x{$k}.vc1b)
  let ti = iy/(1 - iy)
  let tv = ac3.tv{$k}
  let tc{$k} = (tv*ti - 1)/(tv + ti + 2)
end
foreach k 1 2 3 4
  let td{$k} = ac2.td{$k}
end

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
