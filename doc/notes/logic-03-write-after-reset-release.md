# logic-03: a CTRL write right after reset release was lost

**Seen.** The first fallback lock-time case wrote CTRL (tail_en = 0) and DIV = 30 at the first REF edges after
reset release. The loop locked at N = 30 but stayed in filter mode.

**Cause.** The REF-side reset is released through two flops on REF, so the register file is still held in
reset for the first two REF edges after `rst_n` rises, and a write captured there is dropped. This is the
intended reset scheme, not a fault of the register file.

**Fix.** The rule is in the datasheet (`rtl/README.md`, section 3): writes in the first two REF cycles after
reset release are lost. The bench waits two cycles before its first write.
