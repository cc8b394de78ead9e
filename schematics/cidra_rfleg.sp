* cidra_rfleg: one register-file local-bitline leg (included by the muxes, not a cell).
* A two-high NMOS stack: read select S on top (next to the dynamic node), data D below.
* It discharges DYN only while both S and D are high.
.subckt cidra_rfleg DYN S D VSS
XS DYN S m VSS sg13_lv_nmos w={wleg} l=0.13u
XD m D VSS VSS sg13_lv_nmos w={wleg} l=0.13u
.ends cidra_rfleg
