# Slice: codes at the ends of the range

## 1 What was seen

On the first slice, the codes at the ends of the range read 1 LSB towards mid-scale at tt, ff_hot and most crossings (247 for an ideal 248 at +0.495 V). The transfer was 0.2 to 0.6 % wider than the input-referred full scale, which is the charge-step full scale over the sampler's held gain at 0.4 V.

## 2 What sets the transfer

The code follows the held top-plate charge and the charge-step full scale alone: code = floor(128 + 256 x held / FS_charge), with held read 10 ps before samp_d falls. This holds exactly in `signoff sim signoff/ocoslice.toml slice --corner tt --schematic --at vin=0.4` (held 0.42314 V, FS_charge 1.1118 V, 225.43, code 225) and at ss_cold, vin = 0.495 (held 0.51307 V, FS_charge 1.1185 V, 245.43, code 245). The comparator's input capacitance while it evaluates therefore takes no part: every decision is made at zero differential residue, where it cancels. The widening is a property of the held value, that is, of the sampler's gain, which contains its charge injection and the top plates' junction nonlinearity.

## 3 The sampler's gain against amplitude

`signoff sim signoff/ocoslice.toml sampler_gain --corner C --schematic` samples six inputs into both CDAC halves and the comparator in reset, and gives the held gain at each. The following table lists it.

| Corner | 0.1 V | 0.4 V | 0.495 V | 0.495 V over 0.4 V |
|---|---|---|---|---|
| ss_cold | 1.0413 | 1.0377 | 1.0358 | 0.99812 |
| tt | 1.0543 | 1.0537 | 1.0532 | 0.99948 |
| ff_hot | 1.0654 | 1.0655 | 1.0652 | 0.99972 |

The gain falls with amplitude by 0.03 to 0.19 % between 0.4 and 0.495 V. Inside the slice at tt the held gain is 1.0578 at 0.4 V in both the gain run and a conversion of 0.4 V, and 1.0572 at +0.495 V, which is the same fall of 0.06 %. The current slice converts +-0.495 V to the ideal codes 248 and 7 at tt (`--at vin=0.495,-0.495`).

## 4 Change

The model takes the held value as a function of input from sampler_gain at the same corner, and never a single gain from the slice run.

The slice's gain run now reads the input 1 ns before the sampling edge, so that the gates' kickback on the input pins cannot enter it. At tt that moves the gain by under 0.2 %, so it was not the cause.

## 5 Still open

Two differences remain without a cause. The sampler inside the slice holds about 0.4 % more gain than in sampler_gain at tt (1.0578 against 1.0537 at 0.4 V). At ss_cold the slice's gain run at 0.4 V gave 1.0446 while its conversion of +0.495 V held 1.0365, a fall of 0.78 % against 0.19 % in sampler_gain. Both are within the model agreement's 1 LSB at the ends (0.4 % of 118 codes is 0.5 LSB), and both must be explained before the model is compared with the slice.
