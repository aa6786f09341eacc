# Slice: sampler charge injection read as a code error

## 1 Seen

The first slice run at tt with vin = 0.183 V gave code 172 against an ideal 169 (3 LSB), with every decision right for the held value. The held differential was 194.6 mV for a 183 mV input.

## 2 Cause

When the transmission gates turn off, part of their channel charge lands on the top plates. Both the NMOS and the PMOS charge grow more positive as the input rises, so the held differential is the input times a gain of 1.045 (ss_cold) to 1.084 (ff_hot). The large lvt PMOS (60/0.35 um), sized for tracking distortion, carries most of it. The full scale measured by charge from the bottom-plate step does not contain this gain, so the ideal transfer was computed with a full scale that the input never sees.

## 3 Fix

The slice bench first samples a 0.4 V differential input and reads the held gain before the bottom plates move. The input-referred full scale is the charge full scale divided by that gain, and the ideal code is computed with it. Because a gain above one shrinks the input range, the project keeps a row that the input-referred full scale stays at or above 1.0 Vpp at every corner (sampler_full_scale). The gain itself stays in the design; the transfer is linear within about 1 mV over the swing (sampler bench), so it is a gain error and not distortion.
