# Offset search lost its state between transients

## What failed
The first version of the mismatch bench voided every sample. The measure of q in the offset
search found nothing, and ngspice reported that the threshold vector was not available.

## Cause
Each step of the search runs a new transient, which makes a new current plot. Vectors made with
`let` belong to the plot that was current, so the threshold and the search bounds set after the
first transient were out of reach in the next step, and `destroy all` removed them as well.

## Fix
The search state (bounds, step count and threshold) is kept in the const plot, which every
later plot can read. The threshold crosses into it through a shell variable (`set vhalf = $&vh`).
