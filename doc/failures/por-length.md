# Power-on detector devices beyond the model's length range

The weak pull-up and pull-down of the power-on detector were drawn as single devices of L = 40 um. ngspice stopped with "could not find a valid modelname", because the g5v0d10v5 model bins end at L = 20 um.

Fix: each weak device is four instances of W = 0.42 um, L = 20 um in series. The detector draws about 1.6 uA in all at 3.3 V (operating point at tt during the build; its output was not kept).
