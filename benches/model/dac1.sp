* DAC1 block: unit currents, input conductance, C1 against the bank code, the units' line lag

.include $ROOT/benches/model/cells.inc

* rails, and rc1's summing nodes and every other port held at VCM
vdd vdd 0 {vdd}
vrefp vrefp 0 1.4
vrefn vrefn 0 0.4
vsp xcells.xint1.sp 0 0.9
vsn xcells.xint1.sn 0 0.9
* input through the source's 50 Ohm, as in the whole-circuit benches
vinp inp_s 0 0.9
vinn inn_s 0 0.9
rsp inp_s inp 50
rsn inn_s inn 50
voutp outp 0 0.9
voutn outn 0 0.9 ac 1
vyp yp 0 0.9
vyn yn 0 0.9
vrst rst 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* DAC inputs at code 0, and all seven bits stepped in the transient
vq1 q1 0 pwl(0 0 2n 0 2.1n {vdd} 32n {vdd} 32.1n 0)
vq2 q2 0 pwl(0 0 2n 0 2.1n {vdd} 32n {vdd} 32.1n 0)
vq3 q3 0 pwl(0 0 2n 0 2.1n {vdd} 32n {vdd} 32.1n 0)
vq4 q4 0 pwl(0 0 2n 0 2.1n {vdd} 32n {vdd} 32.1n 0)
vq5 q5 0 pwl(0 0 2n 0 2.1n {vdd} 32n {vdd} 32.1n 0)
vq6 q6 0 pwl(0 0 2n 0 2.1n {vdd} 32n {vdd} 32.1n 0)
vq7 q7 0 pwl(0 0 2n 0 2.1n {vdd} 32n {vdd} 32.1n 0)
vqb1 qb1 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 32n 0 32.1n {vdd})
vqb2 qb2 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 32n 0 32.1n {vdd})
vqb3 qb3 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 32n 0 32.1n {vdd})
vqb4 qb4 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 32n 0 32.1n {vdd})
vqb5 qb5 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 32n 0 32.1n {vdd})
vqb6 qb6 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 32n 0 32.1n {vdd})
vqb7 qb7 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 32n 0 32.1n {vdd})

xcells vdd vrefp vrefn
+ q1 q2 q3 q4 q5 q6 q7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ inp inn outp outn yp yn b4 b3 b2 b1 b0 rst dac1_cells

.csparam supply={vdd}

.control
set num_threads=1
* Vectors belong to the analysis that made them, so values that outlive one are kept as variables.
let high = supply
set high = "$&high"

* code 0, then one bit at a time
* The units cross over, so a bit's current leaves through vsn and returns through vsp.
op
let base = i(vsn) - i(vsp)
set base = "$&base"
echo "dac_base_a = $base"
foreach bit 1 2 3 4 5 6 7
  alter vq{$bit} dc = $high
  alter vqb{$bit} dc = 0
  op
  let step = i(vsn) - i(vsp) - $base
  echo "dac_unit{$bit}_a = $&step"
  alter vq{$bit} dc = 0
  alter vqb{$bit} dc = $high
end

* input conductance, 0.1 V differential
alter vinp dc = 0.95
alter vinn dc = 0.85
op
let input = i(vsn) - i(vsp) - $base
echo "input_a_per_100mv = $&input"
alter vinp dc = 0.9
alter vinn dc = 0.9

* C1 at every bank code, from sp's current with outn driven
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bits = $code
  let weight = 16
  foreach source vb4 vb3 vb2 vb1 vb0
    if bits >= weight
      alter $source dc = $high
      let bits = bits - weight
    else
      alter $source dc = 0
    end
    let weight = weight/2
  end
  ac lin 1 1meg 1meg
  let c1 = imag(i(vsp))/(2*pi*1e6)
  echo "c1_code{$code} = $&c1"
  destroy
end

* the units' line lag: all bits up at 2 ns and down at 32 ns
save dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7 i(vsp) i(vsn)
tran 5p 62n 0 20p
let vdac = (v(dp1) + v(dp2) + v(dp3) + v(dp4) + v(dp5) + v(dp6) + v(dp7) - v(dn1) - v(dn2) - v(dn3) - v(dn4) - v(dn5) - v(dn6) - v(dn7))/7
let idac = i(vsn) - i(vsp)
wrdata dac1_step.dat vdac idac
.endc
.end
