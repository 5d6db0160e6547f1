# Stacking gain below 2, with unequal input and reference weights

## What failed
The integrator bench gives a reference stacking gain of 1.77 and an input gain of 1.88 at tt
(1.76 and 1.87 at fast, 1.77 and 1.885 at slow), instead of 2 for both. The input weight is 6%
above the reference weight, which moves the ones-density at +0.25 full scale from 0.625 to
about 0.633 on the loop equations, inside the 0.605 to 0.645 limit but with less margin.

## Cause
The node between the two stacked Cs of a side carries about 35 fF: the lower plate of one Cs
(taken as 10% of the MIM, 30 fF) plus junctions and routing. In phase 2 it adds to the
capacitance that C1 shares with, which gives a gain of (2 Cs + Cp) / (Cs + Cp) = 1.90. It is
also precharged to the selected reference in phase 1, which removes a further Cp / (2 Cs + Cp)
from the reference weight alone. Both match the measured figures within 1%.

## Fix
None in this cut. Every orientation puts one lower plate on the middle or on C1's side:
- lower plate on the middle, precharged to the reference (chosen): input 6% above reference;
- lower plate on C1's side, precharged to the input: input 10% above reference;
- inverted stack, lower plate on the middle precharged to the input: input 5% below reference.

The 10% lower-plate figure is an estimate. Extraction of the drawn array will give the real
value, and the model must carry stack_gain and input_gain apart.

## Later fix
The gains are now matched by design. Each side has a capacitor Cr from a node k to its own a
plate. In phase 1 k takes the other side's reference, so Cr holds the difference of the two
references, and in phase 2 k joins the output while the a plate goes to vcm. This adds charge
with the reference's sign and no common mode to C1. With Cr of 11.8 fF the extracted ratio
reads 0.994 to 1.005 over tt, slow and fast, and 1.004 to 1.016 from one phase 2 to the next.
