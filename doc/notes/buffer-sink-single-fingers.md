# Buffer sinks did not track the NB diode

## 1. Failure

The buffer sinks were one device of 60 fingers (nf = 60) each, while the NB diode is made of single 1 um devices. The kit's corners shifted the sinks' current by -6% at ff_hot to +7.6% at ss_hot against the diode.

## 2. Fix, and what it cost

The sinks are now 60 single 1 um fingers a side, each its own device, written as six rows of ten. Each finger then has its own mismatch draw, and the buffer's input-referred offset sigma rose from 1.60 mV to 2.10 mV (buffer_offset, 30 samples at tt, schematic), past its 2 mV row. The followers were widened from 80 um to 100 um (ten fingers of 10 um), which raises their gm at the same current and lowers their own spread. The offset sigma is then 1.89 mV, the LA bandwidth at ss_hot 1083 MHz and the chain's 1095 MHz (la_ac and ac, ss_hot, LA extracted).

## 3. Open point

The followers are still written in the nf form, which the kit's mismatch model favours over single fingers (doc/notes/la-offset-on-the-extraction.md). Their drawn offset may be larger until the buffer is drawn and extracted.
