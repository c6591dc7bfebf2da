"""Slow runs started at the beginning of the session and read by the tests that need them."""
import itertools
import os
import queue
import threading
from concurrent.futures import Future

# The runs go on while other tests patch os.environ (a stub ngspice first on PATH, for one), so every
# process that a job starts takes this copy, made before the first test.
ENVIRONMENT = dict(os.environ)


class Pool:
    """Worker threads that take queued jobs, the lowest rank first and in order within a rank."""

    def __init__(self, workers):
        self.waiting = queue.PriorityQueue()
        self.order = itertools.count()
        self.once = {}
        self.threads = [threading.Thread(target=self.work, daemon=True) for _ in range(workers)]
        for thread in self.threads:
            thread.start()

    def submit(self, rank, function, *arguments, after=None):
        """Queues function(*arguments). With after, the job is queued only once that future is done."""
        future = Future()
        entry = (rank, next(self.order), future, function, arguments)
        if after is None:
            self.waiting.put(entry)
        else:
            after.add_done_callback(lambda _: self.waiting.put(entry))
        return future

    def shared(self, key, start):
        """The future that start() gave the first caller that named key."""
        if key not in self.once:
            self.once[key] = start()
        return self.once[key]

    def work(self):
        while True:
            _, _, future, function, arguments = self.waiting.get()
            if future is None:
                return
            if not future.set_running_or_notify_cancel():
                continue
            try:
                future.set_result(function(*arguments))
            except BaseException as error:
                future.set_exception(error)

    def close(self):
        """Drops the jobs not yet started and waits for the ones that are running."""
        while True:
            try:
                _, _, future, _, _ = self.waiting.get_nowait()
            except queue.Empty:
                break
            if future is not None:
                future.cancel()
        for _ in self.threads:
            self.waiting.put((float("inf"), next(self.order), None, None, None))
        for thread in self.threads:
            thread.join()


class Jobs:
    """A module's share of the pool, at the module's rank."""

    def __init__(self, pool, rank):
        self.pool = pool
        self.rank = rank

    def submit(self, function, *arguments, after=None):
        return self.pool.submit(self.rank, function, *arguments, after=after)

    def shared(self, key, start):
        return self.pool.shared(key, start)
