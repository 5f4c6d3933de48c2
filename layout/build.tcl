# Batch build of one sr16 cell

set root [pwd]
set cell $::env(SR16_CELL)

if {[catch {
    source [file join $root layout template.tcl]
    source [file join $root cells $cell $cell.tcl]
    sr16::finish $root
} message]} {
    puts stderr "sr16: $cell failed: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
