# Gate stub too close to the contacts of a 0.15u finger (Gat.d)

## Failure

In the same first draw, `signoff run signoff/comparator.toml --only drc -v` reported Gat.d four times, on the two 0.15u fingers (xmqur and xmi3n): "Min. GatPoly space to Activ: 0.07 µm".

## Cause

The kit's PCell draws a finger narrower than 0.3 um as a dogbone: 0.3 um of Activ around each contact and the finger's own width under the gate, whose endcap reaches only 0.105 um past the wide contact Activ. The row helper took every gate down to its contact with a poly stub 0.3 um wide. Beside a 0.13 um gate that stub came within 0.055 um of the corners of the contact Activ.

## Fix

A gate shorter than 0.3 um keeps its own length down to its contact, and the 0.3 um poly pad starts only at the contact, 0.4 um from the Activ (`gates` in layout/comparator.py). Longer gates are drawn as before. DRC is clean from f7f1f3e on.
