# Routing tracks from the project's tracks file

set tracks [dict create]
set file [open $::env(SR16_TRACKS)]
while {[gets $file line] >= 0} {
  set line [string trim $line]
  if {$line eq "" || [string index $line 0] eq "#"} {
    continue
  }
  lassign $line layer direction offset pitch
  if {[llength $line] != 4 || $direction ni {X Y}
      || ![string is double -strict $offset] || ![string is double -strict $pitch]} {
    error "$::env(SR16_TRACKS): can't read line '$line'"
  }
  dict set tracks $layer $direction [list $offset $pitch]
}
close $file

dict for {layer directions} $tracks {
  if {[dict size $directions] != 2} {
    error "$::env(SR16_TRACKS): $layer needs both an X and a Y line"
  }
  lassign [dict get $directions X] x_offset x_pitch
  lassign [dict get $directions Y] y_offset y_pitch
  make_tracks $layer -x_offset $x_offset -x_pitch $x_pitch -y_offset $y_offset -y_pitch $y_pitch
}
