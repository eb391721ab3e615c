# Recorded sign-off figures

`signoff.csv` holds the main figures of the multiplier's sign-off, one row per figure, in the columns `name`,
`figure` and `value`. The rows in it now come from `signoff run signoff/mult8.toml --record` on the block
that CI placed and routed from commit b9d1a48, and `reports/mult8.md` quotes them.

Signoff both writes and reads the file. A run with `--record` rewrites it whole, sorted, with the header line
`name,figure,value`. Every other run of `signoff/mult8.toml`, CI's included, reads it in its `record` check
and fails a figure that lies more than 2% from its row (for a slack, 2% of the period). The file therefore
carries no comment line of its own: signoff reads it as plain CSV with exactly those three columns, and the
next `--record` would drop a comment anyway.

After a change that moves the block's figures, run `signoff run signoff/mult8.toml --record` once and commit
the file with the change, because CI cannot record.
