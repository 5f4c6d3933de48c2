# sr16 row template for Magic

namespace eval sr16 {
    # row numbers, in um
    variable height 5.44
    variable site 0.46
    variable rail_width 0.48
    variable li_rail_width 0.17
    variable mcon_size 0.17
    variable nwell_bottom 2.50
    variable nwell_overhang 0.19
    variable nsdm_top 2.50
    variable psdm_bottom 2.50
    variable implant_overhang 0.19

    # tap cell bands, in um
    variable tap_psdm {0.19 0.90}
    variable tap_nsdm {4.54 5.25}
    variable tap_ptap {0.32 0.77}
    variable tap_ntap {4.67 5.12}

    variable cell ""
    variable width 0
    variable ports {}
}

# Paint LAYER over a rectangle given in um
proc sr16::rect {layer x1 y1 x2 y2} {
    magic::box values $x1 $y1 $x2 $y2
    magic::paint $layer
}

# Start cell NAME, SITES wide, whose ports in schematic order are PORTS
proc sr16::begin {name sites ports} {
    variable height
    variable site
    variable cell
    variable width
    variable nwell_bottom
    variable nwell_overhang

    set cell $name
    set sr16::ports $ports
    set width [format %.3f [expr {$sites * $site}]]

    drc off
    units microns
    snap internal
    load $name -silent
    select top cell
    erase *

    # Give the abstract its size. Magic reads the property in the units
    # set above, so set units before writing it.
    property FIXED_BBOX "0 0 $width $height"
    property LEFsite sr16_site
    property LEFclass CORE
    property LEFsymmetry "X Y"

    sr16::rails
    sr16::rect nwell -$nwell_overhang $nwell_bottom \
        [expr {$width + $nwell_overhang}] [expr {$height + $nwell_overhang}]
}

# Draw both supply rails with their li1 under-rails and mcon cuts
proc sr16::rails {} {
    variable height
    variable width
    variable site
    variable rail_width
    variable li_rail_width
    variable mcon_size

    set half_metal [expr {$rail_width / 2.0}]
    set half_li [expr {$li_rail_width / 2.0}]
    set half_cut [expr {$mcon_size / 2.0}]
    set sites [expr {round($width / $site)}]

    foreach y [list 0 $height] {
        sr16::rect metal1 0 [expr {$y - $half_metal}] $width [expr {$y + $half_metal}]
        sr16::rect locali 0 [expr {$y - $half_li}] $width [expr {$y + $half_li}]
        for {set i 0} {$i < $sites} {incr i} {
            set x [expr {($i + 0.5) * $site}]
            sr16::rect viali [expr {$x - $half_cut}] [expr {$y - $half_cut}] \
                [expr {$x + $half_cut}] [expr {$y + $half_cut}]
        }
    }
}

# Draw the full-width implant bands of a logic or fill cell. Each band runs
# past its rail edge by the overhang, so that rows stacked N on FS always meet
# the same implant across a shared rail.
proc sr16::implants {} {
    variable height
    variable nsdm_top
    variable psdm_bottom
    variable implant_overhang

    sr16::hints [list -$implant_overhang $nsdm_top] \
        [list $psdm_bottom [expr {$height + $implant_overhang}]]
}

# Draw the tap cell's bands: psdm over the p-tap and nsdm over the n-tap,
# with strips of the row's own implant along each rail edge.
proc sr16::tap_bands {} {
    variable height
    variable implant_overhang
    variable tap_psdm
    variable tap_nsdm

    set top_strip [expr {$height - $implant_overhang}]
    sr16::hints [list -$implant_overhang $implant_overhang {*}$tap_nsdm] \
        [list {*}$tap_psdm $top_strip [expr {$height + $implant_overhang}]]
}

# Set the implant mask hints to full-width nsdm and psdm bands, each given as
# a list of y pairs, because Magic only grows implants a little around each
# diffusion.
proc sr16::hints {nsdm_bands psdm_bands} {
    variable width

    foreach {property_name bands} [list MASKHINTS_NSDM $nsdm_bands MASKHINTS_PSDM $psdm_bands] {
        set value {}
        foreach {y1 y2} $bands {
            lappend value 0 $y1 $width $y2
        }
        property $property_name [join $value]
    }
}

# Paint the pwell under the logic half, kept out of the nwell
proc sr16::pwell {} {
    variable width
    variable nwell_bottom

    sr16::rect pwell 0 0 $width $nwell_bottom
}

# Label port NAME on LAYER over a rectangle in um and give it its place in the port list
proc sr16::pin {name layer x1 y1 x2 y2 {use signal} {class inout}} {
    variable ports

    set index [lsearch -exact $ports $name]
    if {$index < 0} {
        error "sr16: port $name is not in the port list {$ports}"
    }
    magic::box values $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    magic::port make [expr {$index + 1}]
    magic::port class $class
    magic::port use $use
    select clear
}

# Label the supplies and bodies that are in the port list
proc sr16::supply_ports {} {
    variable ports
    variable width
    variable height
    variable rail_width
    variable nwell_bottom

    set half [expr {$rail_width / 2.0}]
    if {"VGND" in $ports} {
        sr16::pin VGND metal1 0 -$half $width $half ground inout
    }
    if {"VPWR" in $ports} {
        sr16::pin VPWR metal1 0 [expr {$height - $half}] $width [expr {$height + $half}] power inout
    }
    if {"VPB" in $ports} {
        sr16::pin VPB nwell 0 $nwell_bottom $width $height power inout
    }
    if {"VNB" in $ports} {
        sr16::pin VNB pwell 0 0 $width $nwell_bottom ground inout
    }
}

# Write the cell as .mag, GDS and LEF into the build folders under ROOT
proc sr16::finish {root} {
    variable cell
    variable ports

    # Check that every port was drawn
    foreach name $ports {
        if {[llength [magic::port $name index]] == 0} {
            error "sr16: port $name of $cell has no label"
        }
    }

    # Count Magic's own rule errors and stop on any
    drc on
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    if {$count != 0} {
        puts [drc listall why]
        error "sr16: $cell has $count Magic DRC errors"
    }

    # Change into each folder before saving, because a saved path renames the cell
    foreach {folder} {mag gds lef} {
        file mkdir [file join $root build $folder]
    }
    set here [pwd]
    cd [file join $root build mag]
    save $cell
    cd [file join $root build gds]
    gds write $cell
    cd [file join $root build lef]
    lef write $cell
    cd $here

    # Name the generator on the abstract's first line
    set path [file join $root build lef $cell.lef]
    set channel [open $path r]
    set body [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel "# Generated by Magic lef write from cells/$cell/$cell.tcl (make views). Do not edit.\n$body"
    close $channel
    puts "sr16: wrote $cell"
}
