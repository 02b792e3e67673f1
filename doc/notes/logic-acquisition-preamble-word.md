# Acquisition time-out on loud bursts with a 32-bit preamble

The first burst_seq flagged ACQ_TIMEOUT unless a whole word read 16'h5555 or 16'hAAAA. With the
specification's 32-bit preamble the burst brings two such words, and a loud burst switches gain
and reacquires its threshold in the first of them, so its second word can still carry a wrong
early bit. The first logic bench ran 64-bit preambles and did not see it; with 32-bit preambles
the model at tt raised ACQ_TIMEOUT on loud bursts at several sampling delays.

The watch now looks at the later byte of each word (preamble bits 24 to 31 for the burst's
second word), which the model shows settled by 17 UI at tt, ss and ff, and the logic bench runs
the specification's 32-bit preamble. With that, `signoff sim signoff/ancor.toml logic --corner
tt` on the design of commit a9d6103 gave 0 failures in 12 cases.
