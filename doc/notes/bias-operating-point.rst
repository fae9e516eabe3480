Bias operating point in whole-chip decks
========================================

The first bandgap version of the bias cell found its operating point on its
own bench at every corner, but the model bench's divider deck (bias,
regulator, oscillator, prescaler and counter together) found none at slow.
Dynamic gmin stepping, true gmin stepping and source stepping all failed, and
the fallback from a typical operating point failed as well. The cell it
replaced converged in the same deck through true gmin stepping.

Alone at 105 C the cell failed source stepping too. Two parts caused it. The
HBT model's self-heating adds a thermal node to every device, and with it the
bandgap core would not step up from zero supply. The vvar target loop, whose
input pair was long (4u) for a high gain, failed gmin stepping in the whole
deck. With self-heating off (selft=0, at 2 uW a device the rise is far below
0.1 K) and the input pair at 1u, the divider deck at slow converges directly.
The shorter pair costs nothing we can measure on the hand bias bench (vvar
rejection 50.3 to 66.4 dB at 0.7 MHz).
