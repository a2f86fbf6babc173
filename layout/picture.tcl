# Layout picture

# Plot the top cell of PICTURE_GDS into PICTURE_PNM, PICTURE_WIDTH pixels wide
if {[catch {
    foreach name {PICTURE_GDS PICTURE_PNM PICTURE_WIDTH} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set gds $env(PICTURE_GDS)
    set pnm $env(PICTURE_PNM)
    set width $env(PICTURE_WIDTH)
    if {![file readable $gds] || ![string is integer -strict $width]} {
        error "no readable $gds, or a width that is no integer"
    }
    set cell [file rootname [file tail $gds]]
    drc off
    gds read $gds
    load $cell
    select top cell
    expand
    plot pnm $pnm $width
    if {![file exists $pnm]} {
        error "Magic wrote no $pnm"
    }
    puts "picture: plotted $cell into $pnm"
} problem]} {
    puts stderr "picture: $problem"
    exit 1
}
quit -noprompt
