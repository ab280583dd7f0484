"""Reader for ngspice wrdata tables (wr_singlescale, wr_vecnames) and edge finding."""

import math


class WaveError(ValueError):
    pass


class Waves:
    def __init__(self, names, columns):
        self.names = names
        self.columns = columns

    @classmethod
    def read(cls, path):
        try:
            with open(path) as handle:
                lines = [line.split() for line in handle if line.strip()]
        except OSError as error:
            raise WaveError(f"cannot read {path}: {error}") from error
        if not lines:
            raise WaveError(f"{path} is empty")
        names = [name.lower() for name in lines[0]]
        if names[0] != "time" or len(names) < 2:
            raise WaveError(f"{path}: first line must name time and the vectors, got {lines[0][:3]}")
        # 'wrdata all' repeats the time vector as a column of its own
        keep = [i for i, name in enumerate(names) if i == 0 or name != "time"]
        if len(set(names[i] for i in keep)) != len(keep):
            raise WaveError(f"{path}: a vector is named twice")
        columns = [[] for _ in names]
        for number, fields in enumerate(lines[1:], start=2):
            if len(fields) != len(names):
                raise WaveError(f"{path}:{number}: {len(fields)} fields for {len(names)} names")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise WaveError(f"{path}:{number}: {error}") from error
            if any(math.isnan(value) for value in values):
                raise WaveError(f"{path}:{number}: not a number")
            for column, value in zip(columns, values):
                column.append(value)
        names = [names[i] for i in keep]
        columns = [columns[i] for i in keep]
        if len(columns[0]) < 2:
            raise WaveError(f"{path}: fewer than two time points")
        if any(b <= a for a, b in zip(columns[0], columns[0][1:])):
            raise WaveError(f"{path}: time does not increase")
        return cls(names, columns)

    @property
    def time(self):
        return self.columns[0]

    def vector(self, name):
        name = name.lower()
        for candidate in (name, f"v({name})"):
            if candidate in self.names:
                return self.columns[self.names.index(candidate)]
        raise WaveError(f"no vector {name} among {', '.join(self.names[1:6])}...")

    def at(self, name, when):
        """Value by linear interpolation; None outside the simulated time."""
        time, values = self.time, self.vector(name)
        if when < time[0] or when > time[-1]:
            return None
        low, high = 0, len(time) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if time[middle] <= when:
                low = middle
            else:
                high = middle
        span = time[high] - time[low]
        share = (when - time[low]) / span
        return values[low] + share * (values[high] - values[low])

    def crossings(self, name, level, rising, start=None, stop=None):
        """Times at which the vector passes `level` upward (rising) or downward."""
        time, values = self.time, self.vector(name)
        found = []
        for index in range(1, len(time)):
            before, after = values[index - 1], values[index]
            if rising and not (before < level <= after):
                continue
            if not rising and not (before > level >= after):
                continue
            when = time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])
            if start is not None and when < start:
                continue
            if stop is not None and when > stop:
                continue
            found.append(when)
        return found


def logic_level(value, vdd, low=0.2, high=0.8):
    """1 or 0 for a settled level, None in between."""
    if value is None:
        return None
    if value >= high * vdd:
        return 1
    if value <= low * vdd:
        return 0
    return None
