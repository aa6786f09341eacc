# Comparator: a timeout stored the previous decision

## 1 Seen

The first transistor run of a timeout through the loop (timeout_loop bench, comparator input bisected onto its own threshold, first decision, tt) timed out and stored d7 = 1, where the model's rule stores 0. Neither latch input had reached the SR latch buffers' trip before the reset, so the NOR latch kept the decision of the cycle before.

## 2 Fix

outp is held low while clk is high and rawp has not risen (sb high), by two series NMOS (xclra on clk, xclrb on sb). Each evaluation then starts from outp = 0 and outn = 1. A timeout that trips neither latch input stores 0, as one that trips both does. A decision for outp lowers sb, which releases outp before set rises, so the clear never fights a decision.

## 3 Failures on the way

- The first clear was a pulse from the regeneration delay chain (clkd1 and clkd). Its gates loaded the chain, the strong tail joined later, and the drawn cell's 1 LSB decision took 3.077 ns at ss_cold against the 3.0 ns row (`signoff run signoff/comparator.toml`).
- Gated by clk and sb the decision took 3.013 ns, because the clear's gate doubled the load on sb. The first latch buffers were resized from P 1 / N 0.65 um to P 0.5 / N 1.15 um, which keeps the load on each raw node, lowers the buffers' trip and drives sb faster. The decision then took 2.937 ns at ss_cold, 1.776 ns at tt and 1.372 ns at ff_hot.
- With that low trip a comparator held at its threshold tripped the latch inputs part way before the timeout, and outp stood at 1.09 V at tt and 1.17 V at ss, 125 C, 1.62 V when rdy rose (timeout_loop bench). A clock generator that holds rdy in a timed-out cycle settled it, but cost too much power and was not kept (design note on rdy from clkb).
- Buffers of P 0.7 / N 0.95 um were tried on the way (decision 2.959 ns at ss_cold). In the clean-clone CI run of that form the model's regeneration deck at ff_hot saw its small negative input decide the wrong way, and the offset sigma at 0.3 V common mode read 3.25 mV against the 3.2 mV target, so the buffers are P 0.5 / N 1.15 um again.
- In the drawn cell the generator puts the gate contact of a two-finger device's first finger at the bottom and the second one's at the top, and the first layout left the bottom one unconnected. A poly bar under the diffusion joins the two fingers.
- The planted latch-load fault drew its metal2 stub through the area the clear now takes. Its stub now runs in metal4 to a plate that starts above the clear.

## 4 Cost

The clear flips the latch at the start of every evaluation that follows a decision of 1, and outp carries the logic's fifteen gate inputs. At tt this costs 11 to 31 uW, depending on the code (slice at vin = 0.183 and -0.0013 V with and without the clear).

## 5 Later

The clear's second switch is now gated by an inverter on set, and the latch is drawn on one side of the cell, because the flip reached the raw nodes and made each decision depend on the one before (design note on the comparator's memory of the previous decision).
