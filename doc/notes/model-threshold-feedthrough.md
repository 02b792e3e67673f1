# Model eye larger than the transistors' by the threshold's feedthrough

The first lane runs with the model (`signoff sim signoff/ancor.toml lane --corner tt`, on the
design of commit 82056fd) gave a model eye at the limiting-amplifier input of 96.4 mV on the
quiet burst against 83.0 mV on transistors, 16.2 % apart, and a scratch run at ff about 24 %
apart, beyond the specification's 20 %.

Sampled at the eye centre, the transistors' la_n sat 9 mV lower on the "1" bits than on the
"0" bits. The limiting amplifier's input pair couples la_p's data onto the threshold node,
which is held only by the divider's two resistors and 50 fF, so about a tenth of la_p's swing
above the divider's corner appears on la_n and closes the eye by that fraction. The level
detector model had the divider's RC and no coupling.

The characterisation now measures `level_feedthrough`, the least-squares share of la_p's
swing on la_n over the settled quiet 1010 bits, with the limiting amplifier in place as the
load (0.104 at tt). The model adds that share of ta's high-passed follower output, with the
divider's own corner, to the threshold. On the same tt parameters and stimulus the model eye
is 82.8 mV against 83.0 mV.
