import queue
import shutil
import threading
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path


class Scheduler:
    """Runs tasks on a pool of workers as their inputs become ready, each task in the folder of the worker that runs it.

    A task is function(results, folder) and may add further tasks while it runs.
    """

    def __init__(self, workers, folder):
        if workers < 1:
            raise ValueError("at least one worker is needed")
        self.workers, self.tasks, self.results = workers, {}, {}
        self.lock = threading.Lock()
        self.folders = queue.Queue()
        for index in range(workers):
            path = Path(folder) / f"worker{index}"
            shutil.rmtree(path, ignore_errors=True)
            path.mkdir(parents=True)
            self.folders.put(path)

    def add(self, key, function, depends=()):
        with self.lock:
            if key in self.tasks or key in self.results:
                raise ValueError(f"task {key} is added twice")
            self.tasks[key] = (function, tuple(depends))

    def _ready(self, running):
        with self.lock:
            return [key for key, (_, depends) in self.tasks.items()
                    if key not in running and all(depend in self.results for depend in depends)]

    def _call(self, key, function):
        folder = self.folders.get()
        try:
            return function(self.results, folder)
        finally:
            self.folders.put(folder)

    def run(self):
        running = {}
        with ThreadPoolExecutor(self.workers) as pool:
            while True:
                for key in self._ready(running.values()):
                    running[pool.submit(self._call, key, self.tasks[key][0])] = key
                if not running:
                    break
                done, _ = wait(running, return_when=FIRST_COMPLETED)
                for future in done:
                    key = running.pop(future)
                    error = future.exception()
                    if error is not None:
                        for other in running:
                            other.cancel()
                        raise RuntimeError(f"task {key} failed: {error}") from error
                    with self.lock:
                        self.results[key] = future.result()
                        del self.tasks[key]
        if self.tasks:
            raise RuntimeError(f"tasks whose inputs never came: {', '.join(map(str, self.tasks))}")
        return self.results
