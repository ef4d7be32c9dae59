# Two layout runs at once broke the kit's PCell library

In the clean-clone CI run of commit b3bd113, the builds of two planted faults (`make layout` in two copies of the project, started side by side by `signoff run`) both failed inside `import sg13g2_pycell_lib`: one with a missing `via_stack_code.py`, the other with a module that had no `via_stack` (`build/signoff/wake/faults/*/build.log` of that run). signoff counts a fault whose build fails as not caught, so `signoff/wake.toml` ended with SIGNOFF FAIL.

Cause: at import the kit's library preprocesses each PCell module into a file named after the module in the temp folder, loads it and deletes it. Two imports at once shared `/tmp`, so one removed or rewrote the other's file.

Fix: `layout/rows.py` gives each run a temp folder of its own before the import and removes it at exit. Fifteen layout runs started five at a time then all passed.
