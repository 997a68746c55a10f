proc build_fail {message} {
    puts stderr "layout: $message"
    exit 1
}

proc build_views {cell build} {
    set script [file normalize cells/$cell/$cell.tcl]
    if {![file readable $script]} {
        error "no layout script $script"
    }
    if {[tech name] ne "ihp-sg13g2"} {
        error "Magic has the tech [tech name], not ihp-sg13g2; start it with the kit's magicrc"
    }

    # views of an earlier build go first, so that none outlives a failed one
    foreach folder {mag gds lef} {
        file delete -force $build/$folder/$cell.$folder
    }
    uplevel #0 [list source $script]
    if {[cellname list self] ne $cell} {
        error "$script drew [cellname list self], not $cell"
    }

    # a folder of its own first, so that a failed write leaves no view behind
    set part $build/part-$cell
    file delete -force $part
    foreach folder {mag gds lef} {
        file mkdir $part/$folder $build/$folder
    }
    select top cell
    gds write $part/gds/$cell.gds
    lef write $part/lef/$cell.lef -nomaster
    # save takes a path as the cell's new name, so it is given the name alone
    set here [pwd]
    cd $part/mag
    save $cell
    cd $here

    set lef [open $part/lef/$cell.lef]
    set text [read $lef]
    close $lef
    set lef [open $part/lef/$cell.lef w]
    puts -nonewline $lef "# written by Magic's lef write from cells/$cell/$cell.tcl (layout/build.tcl); make lef copies it to lef/\n$text"
    close $lef

    foreach folder {mag gds lef} {
        if {![file exists $part/$folder/$cell.$folder] || [file size $part/$folder/$cell.$folder] == 0} {
            error "Magic wrote no $folder view"
        }
    }
    foreach folder {mag gds lef} {
        file rename -force $part/$folder/$cell.$folder $build/$folder/$cell.$folder
    }
    file delete -force $part
}

foreach name {CELL BUILD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        build_fail "$name is not set"
    }
}
set cell $env(CELL)
set build [file normalize $env(BUILD)]
if {[catch {build_views $cell $build} message]} {
    file delete -force $build/part-$cell
    build_fail "$cell: $message"
}
puts "layout: $cell written to $env(BUILD)"
exit 0
