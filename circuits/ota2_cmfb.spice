* Second OTA CMFB amplifier

* Pulls ctl down, and the load current up, while sense is below vcm
.subckt ota2_cmfb sense vcm ctl vbn vdd vss

* error pair, 40 uA
* wide, so that its gm holds the output common mode within about 30 mV of vcm at every corner
XMEA dump sense tail vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMEB ctl vcm tail vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMET tail vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* diode loads
* the unused side gets a matching diode so that both drains sit at the same voltage
XMDA dump dump vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMDB ctl ctl vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* wire load, estimated
C_ctl ctl vss 5f

.ends ota2_cmfb
