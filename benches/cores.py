"""Spare processor cores lent between the sign-off configurations through lock files."""
import fcntl
import os
from pathlib import Path

# make signoff writes one file here for each core of the drawn core's configuration and
# holds its lock while that configuration runs. Once it has finished, a bench with
# independent simulations to run takes a free lock for a simulation beside the one that its
# own job slot covers, so no more simulations run at once than there are cores.
FOLDER = Path(__file__).resolve().parents[1] / "build" / "cores"


class Pool:
    def __init__(self, folder=FOLDER):
        self.folder = Path(folder)

    def files(self):
        if not self.folder.is_dir():
            return []
        return sorted(path for path in self.folder.iterdir() if path.name.startswith("core."))

    def take(self):
        """A held lock on one spare core, or None when none is free."""
        for path in self.files():
            descriptor = os.open(path, os.O_RDWR)
            try:
                fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                os.close(descriptor)
                continue
            return descriptor
        return None

    @staticmethod
    def give(descriptor):
        """Hand a core back."""
        os.close(descriptor)
