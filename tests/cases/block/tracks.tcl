# Driver of make_tracks.tcl with a make_tracks that prints each call
proc make_tracks {args} {
  puts "make_tracks $args"
}

source [lindex $argv 0]
