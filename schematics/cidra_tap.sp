* cidra_tap: well tap. No devices: the NWell tie joins the NWell to VDD and the
* substrate tie joins the substrate to VSS.
.subckt cidra_tap VDD VSS
.ends cidra_tap
