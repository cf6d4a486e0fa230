# prop_or_kp_x1 characterisation set-up

# Leakage is taken only in driven states: a waiting gate's P floats low.
dict create \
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
        {pin PRE sense negative_unate edge fall side {PN 1 PE 1 PW 1 PS 1}}
        {pin PRE sense negative_unate edge rise side {M 1} start precharge}
    } \
    leakage {
        {when {PRE & !PN & !PE & !PW & !PS & !M} phase precharge set {}}
        {when {!PRE & !PN & !PE & !PW & !PS & M} phase evaluate set {M 1}}
    }
