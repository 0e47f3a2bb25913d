# Datasheet case

## 1 Block diagram

```
INP --+  wg_input  +--> OUTP
INN --+            +--> OUTN
```

## 2 Pins

The pins, in order.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| INP, INN | input | differential input |
| OUTP, OUTN | output | current outputs of `woodgrain` |

## 3 Results

Nothing here.
