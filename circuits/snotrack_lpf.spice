* Phase detector input filter

.subckt snotrack_lpf inp inn outp outn vss

* series resistors
* rppd rather than rhigh, because the kit gives it 1.5 %um of sheet mismatch against
* 5 %um. At 2 um by 770 um (100 kohm) sixteen seeds gave a sigma of 0.066% between
* the two sides, well inside the 0.2% tau budget.
xresp inp outp vss rppd w=2u l=770u
xresn inn outn vss rppd w=2u l=770u

* shunt capacitors
* 4.92 pF, plus about 70 fF of resistor body and 10 fF of swap and comparator
* input, gives tau = 0.50 us at typ
xcapp outp vss cap_cmim w=57.2u l=57.2u
xcapn outn vss cap_cmim w=57.2u l=57.2u

.ends snotrack_lpf
