# ============================================================================
# build.py  parallel table builds with a progress bar
# ============================================================================

import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from . import spice, tables


class Progress:
    """A one-line bar on standard error."""

    def __init__(self, total, label="tables", stream=None, width=30):
        self.total, self.label, self.width = total, label, width
        self.stream = stream or sys.stderr
        self.done = 0
        self.show()

    def show(self):
        filled = int(self.width * self.done / self.total) if self.total else self.width
        self.stream.write(f"\r{self.label} [{'#' * filled}{'.' * (self.width - filled)}] {self.done}/{self.total}")
        self.stream.flush()

    def step(self):
        self.done += 1
        self.show()

    def close(self):
        self.stream.write("\n")
        self.stream.flush()


def sort_stored(items, stored, force=False):
    """(wanted, kept, unreadable) of items whose stored file and its state stored(item) gives.

    wanted holds the items to build, kept the paths of current files, and unreadable
    the paths of damaged files, which are built again.
    """
    wanted, kept, unreadable = [], [], []
    for item in items:
        path, found = stored(item)
        if found == "unreadable":
            unreadable.append(path)
        if found == "current" and not force:
            kept.append(path)
        else:
            wanted.append(item)
    return wanted, kept, unreadable


def build_all(requests, folder, jobs=None, force=False, stream=None):
    """Build every request that is not current in folder, jobs ngspice runs at a time.

    Returns (built, kept, unreadable) as lists of paths, where unreadable holds the
    tables that were rebuilt because their archive was damaged. A failed table leaves
    its run folder for reading and no archive; the failures are raised once the others end.
    """
    folder = Path(folder)
    jobs = jobs or len(os.sched_getaffinity(0))
    if jobs < 1:
        raise tables.TableError(f"--jobs must be at least 1, not {jobs}")
    version = tables.ngspice_version()
    digests = {}

    def stored(request):
        key = (request.process, request.temp)
        if key not in digests:
            digests[key] = tables.model_hash(request)
        path = tables.path_for(request, folder)
        return path, tables.state(path, request, version, digests[key])

    wanted, kept, unreadable = sort_stored(requests, stored, force)

    progress = Progress(len(wanted), stream=stream) if wanted else None
    built, failures = [], []

    def one(request):
        runs = folder / "runs" / request.name
        shutil.rmtree(runs, ignore_errors=True)
        path = tables.build(request, runs, tables.path_for(request, folder))
        shutil.rmtree(runs, ignore_errors=True)
        return path

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(one, request): request for request in wanted}
        for future in as_completed(futures):
            try:
                built.append(future.result())
            except (tables.TableError, spice.SpiceError, OSError) as error:
                failures.append(f"{futures[future].name}: {error}")
            progress.step()
    if progress:
        progress.close()
    if failures:
        raise tables.TableError("; ".join(sorted(failures)))
    return built, kept, unreadable
