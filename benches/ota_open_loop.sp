OTA open-loop differential DC gain, the OTA alone with its own CMFB in phase 1

vdd vdd 0 {vdd}
ibias 0 ibias dc 1u

* DRIVEN PINS
vcms vcms 0 0.6
rcm vcms vcm 200
vp1 p1s 0 {vdd}
vp1b p1bs 0 0
vp2 p2s 0 0
vp2b p2bs 0 {vdd}
rp1 p1s p1 200
rp1b p1bs p1b 200
rp2 p2s p2 200
rp2b p2bs p2b 200

xdut inp inn outp outn vcm ibias p1 p1b p2 p2b vdd 0 ota

* INPUT DRIVE
vinp fbp drvp dc 0 ac 0.5
vinn fbn drvn dc 0 ac 0.5 180
rinp drvp inp 200
rinn drvn inn 200

* LOAD
xclp outp 0 cap_cmim w=44.72u l=44.72u
xcln outn 0 cap_cmim w=44.72u l=44.72u

* DC ANCHORS
* The inductors are shorts at DC and open at 0.1 Hz, and carry only leakage at the
* solution. lfp and lfn close a differential loop that holds the inputs at vcm -/+ half
* the output difference, so the input common mode stays at vcm as in the resonator and
* cannot follow the outputs into a state with the input pair off. lcm holds the
* switched-capacitor node ctrl where the CMFB settles, ctrl = v(ibias) + vout_cm - vcm.
bfp fbsp 0 v = v(vcm) - 0.5*(v(outp) - v(outn))
bfn fbsn 0 v = v(vcm) + 0.5*(v(outp) - v(outn))
rfp fbsp fbspl 1meg
rfn fbsn fbsnl 1meg
lfp fbspl fbp 1e12
lfn fbsnl fbn 1e12
bcm ctrlset 0 v = v(ibias) + 0.5*(v(outp) + v(outn)) - v(vcm)
rcmset ctrlset ctrlsetl 1meg
lcm ctrlsetl xdut.ctrl 1e12

* The extraction leaves each rppd body as a node that only capacitors reach, and without a
* DC path there the operating point fails at ss_cold. rshunt puts 1e12 ohm from every node
* to ground, 1 pA at 1 V.
.option rshunt=1e12

.nodeset v(outp)=0.6 v(outn)=0.6 v(inp)=0.6 v(inn)=0.6 v(xdut.ctrl)=0.4 v(xdut.tail)=0.3
.nodeset v(xdut.xa)={vdd-0.5} v(xdut.xb)={vdd-0.5} v(xdut.cmx)={vdd-0.5}

.control
set num_threads=1
op
let vocm = 0.5*(v(outp) + v(outn))
echo "vout_cm_v = $&vocm"

ac lin 1 0.1 0.1
let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))

* DC POINT
* An OTA whose output common mode is off vcm reports 0 dB.
let ok = abs(op1.vocm - 0.6) lt 0.1
let gain = gain*ok
echo "dc_gain_db = $&gain"
.endc
.end
