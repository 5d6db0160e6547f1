# Comparator layout failed spacing and latch-up rules

## What failed
Two DRC runs of the drawn comparator failed after changes to its channels:
- M2.b and M3.b, once each. Two Metal2 stubs ended 0.12 um apart where a gate channel met the
  next row's source and drain channel, and the shared Metal3 track of xs and xr left 0.2 um
  between the two twins at the axis.
- LU.a, 21 times. Once the input array took two rows, the PMOS row lay more than 20 um from the
  n-tap rail on top of the block.

## Cause
Channels were stacked one track pitch apart, which leaves room for tracks but not for two stub
ends at the same x. The NMOS row's two devices next to the axis were one device gap apart, so the
twins' stubs were 0.6 um apart and their tracks, each 0.2 um past its stub, nearly met. The
n-well had a tap only at its top edge.

## Fix
Channels are now 0.63 um apart (CHANNEL_GAP), the devices next to the axis 0.6 um (AXIS_GAP), and
a second n-tap rail runs under the PMOS row's gate channel, inside the same n-well and on vdd's
column. DRC was clean again.
