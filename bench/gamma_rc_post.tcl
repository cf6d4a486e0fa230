# Gamma of the switched-RC array from the bench's waveforms

source [file join [file dirname [file normalize [info script]]] gamma_rc_deck.tcl]

if {[catch {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set figures [::tewa::rcarray::figures $::env(SIGNOFF_DIR) $::tewa::gammarc::size]
} message]} {
    puts stderr "gamma_rc: [regsub {^rcarray: } $message {}]"
    exit 1
}
foreach name {gamma cardinal_ns diagonal_ns p_norm} {
    puts [format "%s = %.6g" $name [dict get $figures $name]]
}
