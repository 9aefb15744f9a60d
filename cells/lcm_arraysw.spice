* ==============================================================================
* lcm_arraysw.spice  array footer with retention diode
* ==============================================================================
.subckt lcm_arraysw VSA PDS PDSN VSS

* PDS is not used by any device at present. It stays in the port list so that
* a PDS-gated part can be added without touching the macro wiring.

* run switch, one finger under each column
* 16 x 2.5/0.13 = 40 um: 1.3 mA of read current from 16 cells at ff_hot
* gives about 20 mV of bounce (R about 19 ohm at 125 C); at VGS = 0 in
* power-down it sinks about 0.14 uA at ff_hot, in parallel with the diode
xsw0  VSA PDSN VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xsw1  VSA PDSN VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xsw2  VSA PDSN VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xsw3  VSA PDSN VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xsw4  VSA PDSN VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xsw5  VSA PDSN VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xsw6  VSA PDSN VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xsw7  VSA PDSN VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xsw8  VSA PDSN VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xsw9  VSA PDSN VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xsw10 VSA PDSN VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xsw11 VSA PDSN VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xsw12 VSA PDSN VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xsw13 VSA PDSN VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xsw14 VSA PDSN VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xsw15 VSA PDSN VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u

* retention diode
* 0.15/8: VSA near 0.42 V at ff_hot (array 0.43 uA) and below 0.2 V at
* ss_cold; a long L keeps the diode from pulling VSA down as the switch's own
* off current already shares the array current
xret VSA VSA VSS VSS sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends lcm_arraysw
