# acla_dyn_x2 characterisation set-up

# U's capacitance is taken while the cell fires through M, so it counts the
# charge that U delivers into Y through Mx. With Mx twice as wide as in
# acla_dyn_x1 that charge is most of what a driver of U sees, and the gate
# charge of the waiting state alone reads less than half of it.

dict create \
    inputs {U M YN YE YW YS DIS PRE_N} \
    output Y \
    load_supply {Y U} \
    dynamic {x Y foot} \
    nodeset {x 1 Y 0} \
    capacitance {U {M 1}} \
    function {!DIS & U & (M | YN | YE | YW | YS)} \
    precharge {DIS 1 PRE_N 0} \
    evaluate {DIS 0 PRE_N 1} \
    arcs {
        {pin U sense positive_unate edge rise side {M 1}}
        {pin M sense positive_unate edge rise side {U 1}}
        {pin YN sense positive_unate edge rise side {U 1}}
        {pin YE sense positive_unate edge rise side {U 1}}
        {pin YW sense positive_unate edge rise side {U 1}}
        {pin YS sense positive_unate edge rise side {U 1}}
        {pin DIS sense negative_unate edge fall side {U 1 M 1 YN 1 YE 1 YW 1 YS 1} with {PRE_N}}
        {pin DIS sense negative_unate edge rise side {U 1 M 1} with {PRE_N} start precharge}
    } \
    leakage {
        {when {DIS & !PRE_N & !U & !M & !YN & !YE & !YW & !YS} phase precharge set {}}
        {when {DIS & !PRE_N & U & !M & !YN & !YE & !YW & !YS} phase precharge set {U 1}}
        {when {!DIS & PRE_N & U & !M & !YN & !YE & !YW & !YS} phase evaluate set {U 1}}
        {when {!DIS & PRE_N & U & M & !YN & !YE & !YW & !YS} phase evaluate set {U 1 M 1}}
    }
