Packet charge and residue inside the converter's modulator

.include $ROOT/benches/common/simulator_options.spice
.param vref=0.298

* 1 Tohm from every node to ground, for the operating point: without it ngspice found none at ss_cold
* (run signoff-2026-12-25-ci2; design notes, Operating point at the crossings). The shunts on IN's
* devices draw about 14 pA at the most, against the 12 nA that this deck integrates (0.1 %): in a
* scratch copy at tt the packet read 3.6615 fC with them and 3.6650 fC without, the residue 3.81 % and
* 3.77 %. The frame and dark benches go without it, because the dark frame reads the input current.
.option rshunt=1e12

* supply, clock and reference as in the whole-circuit benches
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vclock clock 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
rclock clock clk 100
vreference reference 0 {vref}
rreference reference vref 50

* restore reset for the first period, released at a falling edge with the counter's output edge
* No frame ends inside the window and no overload is flagged, so these lines stay put after it.
vframe frst_in 0 pwl(0 {vdd} 150.35n {vdd} 150.5n 0)
vrestore restore_in 0 pwl(0 {vdd} 150.35n {vdd} 150.5n 0)
vover over_in 0 0

* photodiode at 12 nA
* Keep the fill well under one half, because near one half the loop alternates dump and idle and
* no period ramps without a dump on either side of it.
* Take the packet inside the converter's own modulator netlist, so that the clock resistor and the wire
* loads between the blocks are the converter's. The counter is left out, because none of its outputs
* changes inside the window, and the deck read the same packet with it (3.81 fC at tt).
cphoto in pdb 5p
rphoto in pdb 500meg
vphoto in photo 0
iphoto photo pdb pwl(0 0 10n 0 10.1n 12n)

xdut vdd 0 in pdb vref clk frst_in restore_in over_in dec over pc_modulator
.include $ROOT/spice/photocounter.spice

.tran 0.5n 13.1u 0 2n

.control
save v(vdd) v(xdut.vint) v(xdut.dmp) v(in) v(pdb) v(xdut.xcore.vcm) i(vphoto)
run

* stop unless the run reached its end
let finished = 0
meas tran supply find v(vdd) at=13.05u
if length(supply) > 0
  let finished = 1
end
if finished < 1
  echo "transient did not reach 13.05 us"
  quit 1
end

* charge balance over periods 10 to 130
let first = 10
let count = 120
let closing_span = 30
let least_dumps = 25
let vint_wave = v(xdut.vint)
let dmp_wave = v(xdut.dmp)
let vcm_wave = v(xdut.xcore.vcm)
.include $ROOT/benches/common/packet_balance.spice

* report the analysis time for the run record
rusage time
.endc
.end
