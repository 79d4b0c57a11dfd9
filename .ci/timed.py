"""Runs a command, then prints its wall time and the CPU time of all its processes."""
import resource
import subprocess
import sys
import time

label, command = sys.argv[1], sys.argv[2:]
start = time.monotonic()
code = subprocess.call(command)
wall = time.monotonic() - start
used = resource.getrusage(resource.RUSAGE_CHILDREN)
cpu = used.ru_utime + used.ru_stime
print(f"time {label}: {wall / 60:.1f} minutes wall, {cpu / 3600:.2f} CPU-hours, exit {code}", flush=True)
sys.exit(code)
