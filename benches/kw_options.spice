* kalagewatch simulator options of the channel and whole-circuit decks

* Trapezoidal integration with the 250 MHz sine of kw_stepctl.spice takes 20 % fewer Newton
* iterations a channel transient than gear with 125 MHz, with HOLD - VZ within 0.03 mV and f 0.10
* to 0.18 % lower (chan deck of tt at 0, 20 and 50 mV).
.options method=trap reltol=1e-4

* A failed operating point at slow fell back to a transient one that ignored the .ic lines and
* started the row from the previous run's end, holding ~P; 1 Tohm on every node lets it converge.
.options rshunt=1e12
