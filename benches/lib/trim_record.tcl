# Records of a part's trim, so that a part is trimmed once per sign-off
#
# The trim at 27 C and 1.2 V of one process corner and mismatch sample depends only on the text of
# its decks' inputs: the retargeted header (whose comment line names the run), the cells, the
# channel's top level, the fixture, the trim table and the code that searches. The runs that hold
# the same part's codes at other supplies find its record by a key over those texts, as a tester
# trims a part once and then measures it at each supply.

namespace eval ::ingamp::trim_record {
    # what a record holds, each a Tcl value
    variable fields {offset_trim step operating_points untrimmed code}
}

# Key of a trim: SHA-256 over the texts, in order, with the header's comment lines left out
proc ::ingamp::trim_record::key {header texts} {
    set kept [lsearch -all -inline -not -regexp [split $header \n] {^\s*\*}]
    set parts [list [join $kept \n]]
    lappend parts {*}$texts
    set material ""
    foreach part $parts {
        # each part with its length, so that no two lists give the same stream
        append material [string length $part] : $part \n
    }
    set digest [lindex [exec sha256sum << $material] 0]
    if {![regexp {^[0-9a-f]{64}$} $digest]} {
        error "trim record: sha256sum gave \"$digest\""
    }
    return $digest
}

proc ::ingamp::trim_record::path {folder key} {
    return [file join $folder trim_record_$key.tcl]
}

# The record at path, or an empty dict if there is none; a garbled record is an error
proc ::ingamp::trim_record::read {path} {
    variable fields
    if {![file exists $path]} {
        return [dict create]
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    if {[catch {dict size $text}] || [lsort [dict keys $text]] ne [lsort $fields]} {
        error "trim record: $path is garbled (it must hold [join $fields {, }])"
    }
    return $text
}

# Writes a record whole under a temporary name, then renames it, so that a run never reads half
proc ::ingamp::trim_record::write {path record} {
    variable fields
    if {[catch {dict size $record}] || [lsort [dict keys $record]] ne [lsort $fields]} {
        error "trim record: a record must hold [join $fields {, }]"
    }
    set temporary $path.[pid]
    set channel [open $temporary w]
    puts -nonewline $channel $record
    close $channel
    file rename -force $temporary $path
    return $path
}
