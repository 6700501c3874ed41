Second review of the plan: cases
================================

Cases found by reading the plan and the specification (nothing was simulated in that review), and what
the project does with each. Each case that held for the plan is entered here; the project's review table
of the first round is ``doc/design_review.rst``.

1. The model's agreement judged at one code
-------------------------------------------

*Case.* The ``model_match`` row judges "the compared codes", and the plan names none. A model with the
right tap at code 32 that treats the graded trim segments as uniform would be off by about 6 mV at code
63 (against 0.5 mV), yet pass a comparison made at code 32 alone; its trim search, picking a code from
one 27 C reading, would then choose a code about four steps wrong (VREF 0.6% off, about 20 ppm/C added).

*Held for the plan:* yes. The trim cell is graded (four or more segment groups), so the trim law is not
uniform and the case applies.

*Status: not built yet.* The model and its command bench are step 3. Its description, binding on that
step: ``model_match`` compares the model with the transistors at codes 0, 16, 32, 48 and 63 over
-40..125 C; and at each corner and mismatch sample, the code that the model picks from one code-32
reading at 27 C must bring the transistors' VREF within 0.1% of 1.0 V. The case stands in
``signoff/pending`` under the key ``model-code-choice``.
