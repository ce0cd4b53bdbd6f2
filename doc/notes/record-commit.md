# Recorded runs named the wrong commit

## What was seen

doc/runs/range.md and doc/runs/settle.md said "with uncommitted changes" for runs started on a clean tree, and settle.md named a commit made while it ran.

## Cause

bench/record_runs.py read the commit when it wrote the record, at the end of the runs, and after it had opened the record file, so the record's own truncated file counted as a change. A record written while another target's record was modified counted that file as well.

## Fix

The commit is read once, when the runs start, and changes under doc/ do not count, because no run reads them.
