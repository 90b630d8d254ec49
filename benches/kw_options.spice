* kalagewatch simulator options of the channel and whole-circuit decks

.options method=gear reltol=1e-4

* A failed operating point at slow fell back to a transient one that ignored the .ic lines and
* started the row from the previous run's end, holding ~P; 1 Tohm on every node lets it converge.
.options rshunt=1e12
