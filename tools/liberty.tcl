namespace eval liberty {}

# the library group as a dict of type, names (its arguments), line,
# attributes and their lines, complex (name, values and line of each) and
# groups (the subgroups in file order)
proc liberty::read {path} {
    if {[catch {open $path} channel]} {
        error "$path: cannot read the Liberty file"
    }
    set text [::read $channel]
    close $channel
    set tokens [tokens $path $text]
    set position 0
    set top {}
    while {$position < [llength $tokens]} {
        lappend top [statement $path $tokens position]
    }
    foreach item $top {
        if {[lindex $item 0] eq "group" && [dict get [lindex $item 1] type] eq "library"} {
            return [lindex $item 1]
        }
    }
    error "$path:1: no library group"
}

# tokens

proc liberty::tokens {path text} {
    set newlines {}
    set index -1
    while {[set index [string first \n $text [expr {$index + 1}]]] >= 0} {
        lappend newlines $index
    }
    set tokens {}
    set length [string length $text]
    set index 0
    while {$index < $length} {
        regexp -start $index -indices {\A(?:\s|\\\r?\n)*} $text blank
        set index [expr {[lindex $blank 1] + 1}]
        if {$index >= $length} {
            break
        }
        set line [expr {[lsearch -bisect -integer $newlines $index] + 2}]
        set pair [string range $text $index [expr {$index + 1}]]
        set first [string index $text $index]
        if {$pair eq "/*"} {
            set end [string first */ $text [expr {$index + 2}]]
            if {$end < 0} {
                error "$path:$line: comment is not closed"
            }
            set index [expr {$end + 2}]
        } elseif {$pair eq "//"} {
            set end [string first \n $text $index]
            set index [expr {$end < 0 ? $length : $end}]
        } elseif {$first eq "\""} {
            if {![regexp -start $index -indices {\A"(?:[^"\\]|\\.)*"} $text quoted]} {
                error "$path:$line: string is not closed"
            }
            set value [string range $text [expr {[lindex $quoted 0] + 1}] [expr {[lindex $quoted 1] - 1}]]
            set value [string map [list \\\r\n "" \\\n "" \\\" \"] $value]
            lappend tokens [list string $value $line]
            set index [expr {[lindex $quoted 1] + 1}]
        } elseif {[string first $first "(){}:;,"] >= 0} {
            lappend tokens [list $first $first $line]
            incr index
        } elseif {[regexp -start $index -indices {\A(?:[^\s(){}:;,"\\/]|/(?![*/]))+} $text word]} {
            lappend tokens [list word [string range $text {*}$word] $line]
            set index [expr {[lindex $word 1] + 1}]
        } else {
            error "$path:$line: unexpected \"$first\""
        }
    }
    return $tokens
}

# statements

proc liberty::statement {path tokens positionName} {
    upvar $positionName position
    lassign [lindex $tokens $position] kind name line
    if {$kind ne "word"} {
        unexpected $path [lindex $tokens $position] $line
    }
    incr position
    lassign [lindex $tokens $position] kind value
    if {$kind eq ":"} {
        incr position
        set words {}
        while {[lindex $tokens $position 0] in {word string} && [lindex $tokens $position 2] == $line} {
            lappend words [lindex $tokens $position 1]
            incr position
        }
        if {![llength $words]} {
            error "$path:$line: $name has no value"
        }
        end $path $tokens position $line
        return [list simple $name [join $words] $line]
    }
    if {$kind ne "("} {
        unexpected $path [lindex $tokens $position] $line "after $name"
    }
    incr position

    # arguments
    set values {}
    if {[lindex $tokens $position 0] eq ")"} {
        incr position
    } else {
        while 1 {
            if {[lindex $tokens $position 0] ni {word string}} {
                unexpected $path [lindex $tokens $position] $line "in $name ( )"
            }
            lappend values [lindex $tokens $position 1]
            incr position
            set kind [lindex $tokens $position 0]
            if {$kind ni {, )}} {
                unexpected $path [lindex $tokens $position] $line "in $name ( )"
            }
            incr position
            if {$kind eq ")"} {
                break
            }
        }
    }
    if {[lindex $tokens $position 0] ne "\{"} {
        end $path $tokens position [lindex $tokens [expr {$position - 1}] 2]
        return [list complex $name $values $line]
    }
    incr position

    # group body
    set group [dict create type $name names $values line $line \
        attributes {} lines {} complex {} groups {}]
    while 1 {
        set kind [lindex $tokens $position 0]
        if {$kind eq "\}"} {
            incr position
            if {[lindex $tokens $position 0] eq ";"} {
                incr position
            }
            return [list group $group]
        }
        if {$kind eq ""} {
            error "$path:$line: $name ([join $values {, }]) is not closed"
        }
        set item [statement $path $tokens position]
        switch [lindex $item 0] {
            simple {
                lassign $item - key value at
                dict set group attributes $key $value
                dict set group lines $key $at
            }
            complex {
                dict lappend group complex [lrange $item 1 end]
            }
            group {
                dict lappend group groups [lindex $item 1]
            }
        }
    }
}

# a statement ends at a semicolon, a closing brace or the end of its line
proc liberty::end {path tokens positionName line} {
    upvar $positionName position
    lassign [lindex $tokens $position] kind value at
    if {$kind eq ";"} {
        incr position
    } elseif {$kind ni {"" "\}"} && $at == $line} {
        unexpected $path [lindex $tokens $position] $line
    }
}

proc liberty::unexpected {path token line {where ""}} {
    lassign $token kind value at
    if {$kind eq ""} {
        error [string trimright "$path:$line: unexpected end of file $where"]
    }
    error [string trimright "$path:$at: unexpected \"$value\" $where"]
}

# access

proc liberty::groups {group type {name ""}} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type && $name in [list "" [lindex [dict get $child names] 0]]} {
            lappend found $child
        }
    }
    return $found
}

proc liberty::attribute {group name {default ""}} {
    if {[dict exists $group attributes $name]} {
        return [dict get $group attributes $name]
    }
    return $default
}

proc liberty::complex {group name} {
    set found {}
    foreach item [dict get $group complex] {
        if {[lindex $item 0] eq $name} {
            lappend found [lindex $item 1]
        }
    }
    return $found
}

# the line of a simple attribute, else of the group
proc liberty::line {group {name ""}} {
    if {$name ne "" && [dict exists $group lines $name]} {
        return [dict get $group lines $name]
    }
    return [dict get $group line]
}
