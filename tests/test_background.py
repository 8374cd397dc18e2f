# Bench priority

import multiprocessing
import os

from model import spice


def niceness_after(queue):
    before = os.nice(0)
    spice.run_in_background()
    queue.put(os.nice(0) - before)


def test_background_lowers_priority_by_its_niceness():
    context = multiprocessing.get_context("fork")
    queue = context.Queue()
    child = context.Process(target=niceness_after, args=(queue,))
    child.start()
    raised = queue.get(timeout=30)
    child.join()
    assert child.exitcode == 0
    assert raised == min(spice.BACKGROUND_NICE, 19 - os.nice(0))
    assert spice.BACKGROUND_NICE == 10
