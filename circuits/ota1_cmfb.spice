* First OTA CMFB amplifier

* Pulls ctl down, and the load current up, while sense is below vcm
.subckt ota1_cmfb sense vcm ctl vbn vdd vss

* error pair, 40 uA
XMEA dump sense tail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMEB ctl vcm tail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMET tail vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* diode loads
* the unused side gets a matching diode so that both drains sit at the same voltage
XMDA dump dump vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMDB ctl ctl vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends ota1_cmfb
