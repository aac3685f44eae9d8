Design notes
============

Each entry is a failure met while the circuits and benches were built, with its cause and the fix.
Figures are from the schematic unless an entry says otherwise.

Driver
------

Switch on while the drive idles
   A chain of five inverters turns a low RFIN into a high switch gate. With the cascode gate near
   1.8 V the stack then conducts, and the feed coil passes about 88 mA from VENV with no output.
   The chain has six inverters, and RFIN idles low. The startup bench reads the VENV current with
   the drive held low (startup_a_venv_ma and its neighbours).

Duty cycle of 54 to 58 % at tt
   With a taper of 2.7 the rise and fall mismatch of each stage added up along the chain. The
   taper was reduced to 2.2, the PMOS devices were balanced at 2.8 times the NMOS width, and the
   remaining correction was placed in stage 5 alone.

Pulses lost at ss_hot
   Skewing alternate stages to correct the duty gave inner edges of 80 to 113 ps at ss_hot against
   a 192 ps half period, so each stage widened the duty error until pulses were dropped. The
   taper of 2.2 keeps the inner edges at 61 to 81 ps with full swing.

Driver-rail power above its budget
   The driver draws 7.3 mW at tt and 9.2 mW at ff_cold, against a plan budget of 4 and 5 mW. The
   budget counted the switch gate (2.3 mW at tt) but not the last stage's own input and drain
   capacitance. Shrinking the chain to 0.5 times its size gives 4.9 mW but 94 ps edges at ss_hot,
   which costs output power, so the chain was kept at its size. No row of the specification
   bounds this power, because drain efficiency is taken on VENV alone. The datasheet states it.

Control circuit
---------------

Tracking bandwidth of 32.7 MHz at ss_hot
   The first cut used a 1.6 pF Miller capacitor and crossed over at 31 MHz, which left no margin
   on the 30 MHz row at ss_hot. The capacitor was reduced to 1.26 pF and the nulling resistor
   raised to 1.2 kohm, which gives 45.9 MHz with at least 69 deg of phase margin.

Systematic Vco error of 3 to 5.5 mV
   The 40 by 1 um mirror sat 0.14 V below the gate-source voltage of the second-stage device, so
   the first stage was unbalanced. A 20 by 2 um mirror brings its gate voltage close to that of
   the second stage and the error under 1 mV, for about 3 deg of phase margin.

Benches and tools
-----------------

Kit wire resistor refused by signoff
   signoff refuses a listed cell whose schematic uses the kit's Rparasitic ('has no .subckt
   Rparasitic'), while it accepts cparasitic. Wire and coil losses are written as plain resistors
   with the temperature coefficient of Rparasitic (3.53e-3 per K). This stands as a 'tool:' row in
   signoff/pending.

Control-block parsing in ngspice
   Inside .control, a comparison such as 'if $state eq off' is read as a vector expression, and
   list items such as 0p3 are parsed as numbers. The loop bench indexes its lists with numbers
   and builds names that start with a letter. A corner parameter such as {vdd} is not expanded
   inside .control either, so a level that a script needs is taken from a node.

Concurrent runs of one bench
   Two 'signoff sim' runs of the same bench at different corners, started together from one
   project folder, lost their results. Corners of one bench are run one after another.
