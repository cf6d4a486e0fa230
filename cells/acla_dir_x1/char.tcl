# acla_dir_x1 characterisation set-up

# Each neighbour arc fires through one enabled pair while the other neighbour
# inputs are high with their enables off. Those half-on pairs hang their middle
# nodes on x, which makes this the slowest side state that signoff's arcs check
# finds; the U arc fires through E with the N and W pairs half on.
dict create \
    inputs {U M YN YE YW YS CN CE CW CS DIS PRE_N} \
    output Y \
    load_supply {Y U} \
    dynamic {x Y foot} \
    nodeset {x 1 Y 0} \
    function {!DIS & U & (M | (YN & CN) | (YE & CE) | (YW & CW) | (YS & CS))} \
    precharge {DIS 1 PRE_N 0} \
    evaluate {DIS 0 PRE_N 1} \
    arcs {
        {pin U sense positive_unate edge rise side {YN 1 YE 1 YW 1 CE 1 CS 1}}
        {pin M sense positive_unate edge rise side {U 1 YN 1 YE 1 YW 1 YS 1}}
        {pin YN sense positive_unate edge rise side {U 1 CN 1 YE 1 YW 1 YS 1}}
        {pin YE sense positive_unate edge rise side {U 1 CE 1 YN 1 YW 1 YS 1}}
        {pin YW sense positive_unate edge rise side {U 1 CW 1 YN 1 YE 1 YS 1}}
        {pin YS sense positive_unate edge rise side {U 1 CS 1 YN 1 YE 1 YW 1}}
        {pin CN sense positive_unate edge rise side {U 1 YN 1 YE 1 YW 1 YS 1}}
        {pin CE sense positive_unate edge rise side {U 1 YE 1 YN 1 YW 1 YS 1}}
        {pin CW sense positive_unate edge rise side {U 1 YW 1 YN 1 YE 1 YS 1}}
        {pin CS sense positive_unate edge rise side {U 1 YS 1 YN 1 YE 1 YW 1}}
        {pin DIS sense negative_unate edge fall side {U 1 M 1 YN 1 YE 1 YW 1 YS 1 CN 1 CE 1 CW 1 CS 1} with {PRE_N}}
        {pin DIS sense negative_unate edge rise side {U 1 YN 1 YE 1 YW 1 CE 1 CS 1} with {PRE_N} start precharge}
    } \
    leakage {
        {when {DIS & !PRE_N & !U & !M & !YN & !YE & !YW & !YS & !CN & !CE & !CW & !CS} phase precharge set {}}
        {when {DIS & !PRE_N & U & !M & !YN & !YE & !YW & !YS & !CN & !CE & !CW & !CS} phase precharge set {U 1}}
        {when {!DIS & PRE_N & U & !M & !YN & !YE & !YW & !YS & CN & CE & CW & CS} phase evaluate set {U 1 CN 1 CE 1 CW 1 CS 1}}
        {when {!DIS & PRE_N & U & M & !YN & !YE & !YW & !YS & !CN & !CE & !CW & !CS} phase evaluate set {U 1 M 1}}
    }
