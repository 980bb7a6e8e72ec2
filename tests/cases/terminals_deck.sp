terminals test deck
* ------------------------------------------------------------------------------------------------
* terminals_deck.sp: the terminal reader's test deck
* ------------------------------------------------------------------------------------------------
.subckt local a b
r1 a b 1k
xinner a b 0 0 0 0 toy_half
.ends local
vsup avdd 0 1.8
xtoy pad core avdd 0 toy
xother a b local
.end
