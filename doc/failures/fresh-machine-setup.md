# CI and make typ on a fresh machine

## What failed
On a fresh machine with an empty HOME and a Python holding nothing that the project imports,
`.ci/run` stopped in pytest with "No module named 'matplotlib'", and `make typ` on a fresh
clone stopped with "there is no file build/integ_extracted.spice".

## Cause
`.ci/run` installed numpy, scipy and pytest into whatever Python came first on PATH, and the
data sheet test needs matplotlib, which the development machine happened to hold. The
design targets depended on the leaf netlists but not on the drawn core's extraction, which
only `make test` and `make pex` built.

## Fix
`requirements.txt` lists the packages that the scripts and tests import, and the Makefile
installs them into a project-local `.venv` on first use, first on PATH for every recipe and
for signoff's post scripts. Every design target depends on the environment, the leaf
netlists and the extraction. `.ci/run` installs only what the machine lacks from apt and
runs `make test`. Both were run in a fresh clone with an empty HOME and a bare Python first
on PATH, as the README records.
