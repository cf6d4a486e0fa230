# prop_or_kp_x1 characterisation set-up

# Leakage is taken only in driven states: a waiting gate's P floats low.

# Measure 2 ns after a precharge that ends with an 83 ps ramp, as signoff's arcs
# check does. PRE's fall kicks P below VSS through M6, and P recovers for
# nanoseconds, so the gate's delay depends on that history by about 10 %.
dict create \
    phases {precharge_end 1.9583 side_time 3.78 edge_time 4.78 step 0.0833} \
    inputs {PN PE PW PS M PRE} \
    output P \
    dynamic {NOR P} \
    function {!PRE & (PN | PE | PW | PS | M)} \
    precharge {PRE 1} \
    evaluate {PRE 0} \
    arcs {
        {pin PN sense positive_unate edge rise side {}}
        {pin PE sense positive_unate edge rise side {}}
        {pin PW sense positive_unate edge rise side {}}
        {pin PS sense positive_unate edge rise side {}}
        {pin M sense positive_unate edge rise side {}}
        {pin PRE sense negative_unate edge fall side {PN 1}}
        {pin PRE sense negative_unate edge rise side {M 1} start precharge}
    } \
    leakage {
        {when {PRE & !PN & !PE & !PW & !PS & !M} phase precharge set {}}
        {when {!PRE & !PN & !PE & !PW & !PS & M} phase evaluate set {M 1}}
    }
