* Enable buffer, power-down switches and start-up

.subckt startup VDD VSS EN PG PGA PGC NG NGA NS PGO FB

* ENABLE BUFFER
XMI1N ENB EN VSS VSS sg13_hv_nmos w=1u l=0.5u
XMI1P ENB EN VDD VDD sg13_hv_pmos w=2u l=0.5u
XMI2N ENO ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMI2P ENO ENB VDD VDD sg13_hv_pmos w=2u l=0.5u

* POWER-DOWN PULL-UPS
* Long channels, because these stay off on signal nodes at 125 C.
XMUPG PG ENO VDD VDD sg13_hv_pmos w=1u l=4u
XMUPGA PGA ENO VDD VDD sg13_hv_pmos w=1u l=4u
XMUPGO PGO ENO VDD VDD sg13_hv_pmos w=1u l=4u

* POWER-DOWN PULL-DOWNS
XMDNG NG ENB VSS VSS sg13_hv_nmos w=1u l=4u
XMDNGA NGA ENB VSS VSS sg13_hv_nmos w=1u l=4u
XMDNS NS ENB VSS VSS sg13_hv_nmos w=1u l=4u
XMDS S ENB VSS VSS sg13_hv_nmos w=1u l=1u                ; holds S low in power-down, so the kick devices never fight the pull-ups

* START-UP
* The weak pull-up gives about 0.35 uA. Both sense devices must conduct, that
* is both cores must run, before S falls and the kick devices let go.
* XMSP is 0.5/120 um drawn as five 0.5/24 um in series. The stack carries
* 1.4 to 2.4 % more than the single device at the ss, tt and ff corners, and
* leaks within 2 % of it at 125 C.
XMSP_0 SP_1 ENB VDD VDD sg13_hv_pmos w=0.5u l=24u        ; long, because its current flows through the sense devices while the IP runs
XMSP_1 SP_2 ENB SP_1 VDD sg13_hv_pmos w=0.5u l=24u
XMSP_2 SP_3 ENB SP_2 VDD sg13_hv_pmos w=0.5u l=24u
XMSP_3 SP_4 ENB SP_3 VDD sg13_hv_pmos w=0.5u l=24u
XMSP_4 S ENB SP_4 VDD sg13_hv_pmos w=0.5u l=24u
XMSN1 S NG SM VSS sg13_hv_nmos w=2u l=1u                ; sinks many times the pull-up once both gates are up
XMSN2 SM NGA VSS VSS sg13_hv_nmos w=2u l=1u
XMK1 PG S VSS VSS sg13_hv_nmos w=1u l=10u                ; long, to leak little into PG at 125 C
XMK2 PGA S VSS VSS sg13_hv_nmos w=1u l=10u
XMK3 PGC S VSS VSS sg13_hv_nmos w=1u l=10u               ; starts the curvature loop with the cores

* FILTER BYPASS GATE
* FB holds the bypass of R_F closed in power-down and while the kick devices
* are on. Once S falls, a copy of a PTAT core unit charges XCFB, so the switch
* opens several us after the cores run, when PGF has settled on PGO.
XMFN1 FB S VSS VSS sg13_hv_nmos w=1u l=1u
XMFN2 FB ENB VSS VSS sg13_hv_nmos w=1u l=1u
XMFP FB PG VDD VDD sg13_hv_pmos w=2u l=8u             ; about 0.3 uA, half a core unit
XCFB FB VSS cap_cmim w=36u l=36u                       ; 2 pF, FB rises 0.1 to 0.3 V/us

.ends startup
