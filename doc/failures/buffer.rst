Buffer first cuts
=================

- The phase margin looked good with an ideal source on the input and fell
  short with the tap resistance in front of it. The nulling resistor went
  from 30 to 88 kOhm and the Miller capacitor from 4 to 5 pF.
- The load mirror gave a systematic offset, which stacked load devices with
  matched drain voltages removed.
- Supply rejection at 1 MHz was short of 30 dB until a 1 pF bypass was
  placed from the second-stage gate to the supply.
- The bias was cut to 15 unit currents, about 10 uA, which still meets the
  settling time.
