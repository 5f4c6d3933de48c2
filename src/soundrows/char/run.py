"""Job pool: one ngspice process a job, one thread a process"""

import json
import os
import shutil
import subprocess
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from soundrows.char import CharError
from soundrows.char.deck import read_output, spice_environment, write_deck
from soundrows.char.plan import (
    Job,
    capacitance_points,
    edge_points,
    leakage_points,
    screen_points,
    state_label,
    table_points,
    unloaded_points,
)
from soundrows.char.tables import (
    POWER,
    TIMING,
    CellTables,
    GroupTables,
    pin_capacitance,
    point_figures,
    pointwise_largest,
    slowest_states,
)


@dataclass
class Outcome:
    job: Job
    results: dict
    cpu: float
    wall: float


def cores():
    return len(os.sched_getaffinity(0))


def run_job(job, settings, models, folder, whole_models=False, started=None):
    """Write JOB's deck in FOLDER, run ngspice there and read its figures

    STARTED, if given, is called with the ngspice process as soon as it runs.
    """
    deck = folder / "deck.sp"
    output = folder / "ngspice.out"
    try:
        folder.mkdir(parents=True, exist_ok=True)
        deck.write_text(write_deck(job, settings, models, whole_models))
        environment = spice_environment(folder)
        stream = open(output, "w")
    except OSError as error:
        raise CharError(f"{job.label}: can't write in {folder}: {error.strerror}") from None

    start = time.monotonic()
    with stream:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                       stderr=subprocess.STDOUT, env=environment)
        except OSError as error:
            raise CharError(f"{job.label}: can't start ngspice: {error.strerror}") from None
        if started:
            started(process)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    cpu = usage.ru_utime + usage.ru_stime

    text = output.read_text(errors="replace")
    if process.returncode != 0:
        raise CharError(f"{job.label}: ngspice exited with {process.returncode} (see {output})")
    results = read_output(text, job, settings.settle_tries)
    return Outcome(job, results, cpu, wall)


class Characterisation:
    """Every job of some cells at some corners, with screens before the sweeps they choose"""

    def __init__(self, cells, corners, settings, models, work, workers=None, log=print):
        self.cells = cells
        self.corners = corners
        self.settings = settings
        self.models = models
        self.work = Path(work)
        self.workers = workers or cores()
        self.log = log
        self.outcomes = []
        self.chosen = {}
        self.unloaded = set()
        self.processes = []
        self.lock = threading.Lock()

    # Jobs

    def first_jobs(self):
        """Per cell and corner, one base job and a sweep of each single-state group"""
        jobs = []
        for corner in self.corners:
            for cell in self.cells:
                base = capacitance_points(self.settings, cell) + leakage_points(cell)
                for group in cell.logic.groups():
                    if len(group.states) > 1:
                        for state in group.states:
                            base += edge_points(self.settings, cell, group, state,
                                                screen_points(self.settings, cell))
                    else:
                        jobs.append(self.sweep(cell, corner, group, group.states[0]))
                jobs.append(Job(cell, corner, "base", base))
        return jobs

    def sweep(self, cell, corner, group, state):
        """One side state of a group at every table point

        An edge that switches more than one output is also run unloaded at every slew, in the
        first sweep of that edge only, so that its outputs can share its energy.
        """
        points = edge_points(self.settings, cell, group, state, table_points(self.settings, cell))
        edge = (cell.name, corner.name, group.input, state)
        if len(cell.logic.switched(group.input, state)) > 1 and edge not in self.unloaded:
            self.unloaded.add(edge)
            points += unloaded_points(self.settings, group.input, state)
        return Job(cell, corner, f"sweep {group.name} {state_label(state)}", points)

    def sweeps_after(self, outcome):
        """Sweeps of the states that a base job found slowest"""
        job = outcome.job
        jobs = []
        for group in job.cell.logic.groups():
            if len(group.states) < 2:
                continue
            screen = {}
            for state in group.states:
                screen[state] = point_figures(outcome.results, group, state,
                                              screen_points(self.settings, job.cell), job.corner.vdd,
                                              job.cell.loads)
            chosen = slowest_states(screen)
            self.chosen[(job.cell.name, job.corner.name, group.name)] = chosen
            self.log(f"char: {job.cell.name}/{job.corner.name} {group.name}: sweeping "
                     f"{', '.join(state_label(state) for state in chosen)} of {len(group.states)} states")
            jobs += [self.sweep(job.cell, job.corner, group, state) for state in chosen]
        return jobs

    # Pool

    def started(self, process):
        with self.lock:
            self.processes.append(process)

    def stop(self, running):
        """Cancel queued jobs and kill running ngspice processes, so that a failure ends the run at once"""
        for future in running:
            future.cancel()
        with self.lock:
            for process in self.processes:
                if process.returncode is None:
                    process.kill()

    def run(self):
        start_wall = time.monotonic()
        pending = sorted(self.first_jobs(), key=lambda job: -job.transients)
        total = len(pending)
        finished = 0
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            running = {}
            while pending or running:
                while pending and len(running) < self.workers:
                    job = pending.pop(0)
                    folder = self.work / job.corner.name / job.cell.name / job.name.replace(" ", "_")
                    if folder.exists():
                        shutil.rmtree(folder)
                    running[pool.submit(run_job, job, self.settings, self.models, folder,
                                        started=self.started)] = job
                done, _ = wait(running, return_when=FIRST_COMPLETED)
                for future in done:
                    job = running.pop(future)
                    try:
                        outcome = future.result()
                    except CharError:
                        self.stop(running)
                        raise
                    finished += 1
                    self.outcomes.append(outcome)
                    self.log(f"char: [{finished}/{total}] {job.label}: {job.transients} transients, "
                             f"CPU {outcome.cpu:.1f} s, wall {outcome.wall:.1f} s")
                    if job.name == "base":
                        more = self.sweeps_after(outcome)
                        total += len(more)
                        pending = sorted(pending + more, key=lambda item: -item.transients)
        self.wall = time.monotonic() - start_wall

    # Results

    def results(self, cell, corner):
        merged = {}
        for outcome in self.outcomes:
            if outcome.job.cell is cell and outcome.job.corner is corner:
                merged.update(outcome.results)
        return merged

    def tables(self, cell, corner):
        results = self.results(cell, corner)
        tables = CellTables(cell, corner)
        for leak in leakage_points(cell):
            tables.leakage[leak.state] = results[leak.key]["power"]
            if tables.leakage[leak.state] < 0:
                raise CharError(f"{cell.name}/{corner.name}: negative leakage in {leak.key}")
        for pin in cell.logic.inputs:
            tables.capacitance[pin] = pin_capacitance(results, pin, cell.logic.side_states(pin), corner.vdd)

        points = table_points(self.settings, cell)
        for group in cell.logic.groups():
            states = self.chosen.get((cell.name, corner.name, group.name), list(group.states))
            sweeps = {state: point_figures(results, group, state, points, corner.vdd, cell.loads,
                                           len(cell.logic.switched(group.input, state)))
                      for state in states}
            timing = pointwise_largest(sweeps, TIMING)
            power = pointwise_largest(sweeps, POWER)
            tables.groups.append(GroupTables(group, states, timing, power))
        return tables

    def summary(self):
        jobs = [{
            "job": outcome.job.label,
            "transients": outcome.job.transients,
            "operating_points": len(outcome.job.points) - outcome.job.transients,
            "cpu_s": round(outcome.cpu, 2),
            "wall_s": round(outcome.wall, 2),
        } for outcome in self.outcomes]
        return {
            "workers": self.workers,
            "wall_s": round(self.wall, 2),
            "cpu_s": round(sum(job["cpu_s"] for job in jobs), 2),
            "jobs": jobs,
        }

    def write_summary(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(self.summary(), indent=2) + "\n")
