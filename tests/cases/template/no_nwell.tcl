namespace eval sr16 {
    variable height 5.44
    variable site 0.46
    variable nwell_overhang 0.19
}
