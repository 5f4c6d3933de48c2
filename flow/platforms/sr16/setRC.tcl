# Wire RC of the sky130hd platform, whose metal stack this row shares

source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
