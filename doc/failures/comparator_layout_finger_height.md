# Comparator layout left the tail fingers open

## What failed
The first LVS of the drawn comparator found 35 PMOS in the layout against 25 in the schematic,
and every source and drain strip of xmtail2 on a net of its own.

## Cause
The layout script set the height of each strip's Via1 from the device's w, which the PCell
takes as the total width of all fingers. For xmtail2 (w = 4 um, ng = 10) the vias landed 3.9 um
up, far above the 0.4 um fingers, so no strip reached its Metal2 stub.

## Fix
The script now reads the finger height from the PCell's Activ box and places the vias and their
Metal1 pads from it. The next LVS matched.
