* Second OTA CMFB amplifier

* Pulls ctl down, and the load current up, while sense is below vcm
.subckt ota2_cmfb sense vcm ctl vbn vdd vss

* error pair, 40 uA, two fingers a side
* wide, so that its gm holds the output common mode within about 30 mV of vcm at every corner
XMEA1 dump sense tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMEA2 dump sense tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMEB1 ctl vcm tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMEB2 ctl vcm tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMET tail vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* diode loads, two fingers a side
* the unused side gets a matching diode so that both drains sit at the same voltage
XMDA1 dump dump vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDA2 dump dump vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDB1 ctl ctl vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDB2 ctl ctl vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends ota2_cmfb
