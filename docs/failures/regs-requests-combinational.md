# qclk_regs: the bus's requests were decoded combinationally into the sequencer's next state

**Seen.** A reading of qclk_regs and qclk_seq: relock, cal_start and clear-lost were decoded
from the bus pins (psel, penable, pwrite, paddr, pwdata) during the write's access phase and fed
the sequencer's next state in the same cycle, and the bus had no clock-domain rule (it was
assumed to run on the reference). A bus path then ran from the pins through the decode and the
sequencer's next-state logic into its state flops, within one reference cycle.

**Cause.** The requests were made combinational to fix an earlier failure
(regs-request-one-cycle-late.md): a read right after a clear of lost_lock saw the flag still set
when the clear acted one edge late.

**Fix.** The bus is declared synchronous to the reference (APB's PCLK is the reference clock),
with its setup and hold from the flow's constraints in the datasheet. The requests (relock,
cal_start, code_req) are flops set at the edge that ends the write, and act one edge later. The
sticky flags (lost_lock, REFMON's ref_lost) and the counts moved into the register block, which
clears them at the write's own edge, so a read right after a clear sees it. Case
bus_requests_from_flops (bench logic in the clean-clone .ci/run of 545688e): the bus pins reach only the register block's flops through gates (79
flops in the synthesised logic) and the relock acts one edge after the write.
