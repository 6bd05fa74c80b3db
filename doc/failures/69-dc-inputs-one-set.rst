One set of dc inputs for every corner
=====================================

The dc bench read one code per input against the line through its end codes, with its sixteen
inputs at the ideal code centres of codes 40 to 985 and the eighth exactly on the lower
transition of code 481. A perfect converter with the macro's 1.16% gain error reads 0.93 LSB on
those inputs, and at ss_cold the 1.27 LSB of the clean run of commit 4525373 came from three
codes 1 LSB off the model's, one of them the top end code.

Cause: with the gain error, an input at an ideal centre can sit anywhere within its real code,
up to a transition, and the input on a transition counted in the line. A first search for one
set of inputs at least 0.3 LSB from every transition of the model's transfer at tt, ss_cold and
ff_hot, within 3 and then 30 LSB of each centre, found none near codes 103 and 58 to 154: the
corners' ladder and group weights differ, so their transitions within a group of 16 codes slide
against each other, and inputs that suit all three exist only near codes 200 to 290, 440 to 560
and 700 to 800.

Fix: benches/model/dc_inputs.tcl (make dc-inputs) takes each corner's transitions from the
model with that corner's block simulations and places each of the sixteen linearity inputs at
the input nearest its code centre that lies at least 0.4 LSB from every transition of that
corner, within 0.4 LSB of the centre at every corner. benches/dc_inputs.spice holds the three
sets, each level chosen by the supply that signoff gives the corner. The input on the
transition of code 481 comes last, as a seventeenth conversion that counts for the conversion
time only (benches/codes.tcl dc 17 16).

A first file chose the set with ngspice's .if on the supply parameter; the dc deck then stopped
with "Undefined parameter [crdlm5]" in the kit's models, whose parameters .if evaluates too
early. Each level is now one brace expression on the supply.

The committed inputs were made on 2026-12-24 from model bench runs at tt, ss_cold and ff_hot
(signoff sim); ``make dc-inputs`` on a clean clone of commit e2b7e7b wrote them again byte for
byte on 2026-12-25. In the run of .ci/run on commit e2b7e7b
the dc bench read 0.084, 0.168 and 0.134 LSB at tt, ss_cold and ff_hot, and 0.780 LSB in the
worst of the three mismatch samples at tt, whose transfer the model does not give (extracted
array).
