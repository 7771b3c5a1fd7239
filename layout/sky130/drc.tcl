# full Magic DRC of the current cell, printed as DRCCOUNT and one line per rule
proc drc_full {} {
    drc style drc(full)
    drc on
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    puts "DRCCOUNT $count"
    foreach {message boxes} [drc listall why] {
        puts "DRC: $message ([llength $boxes]) [lrange $boxes 0 1]"
    }
    return $count
}
