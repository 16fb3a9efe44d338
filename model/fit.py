"""FFX fit of one output, weighted over its Pareto models, with a bootstrap variance."""

import contextlib
import io
import warnings

import numpy as np
from ffx.core import Approach, ConstantModel, FFXBuildStrategy, FFXModelFactory
from threadpoolctl import threadpool_limits

TEST_FRACTION = 0.25
BOOTSTRAP_COUNT = 4
MIN_SAMPLES = 4
# Relative to the output variance, so that an exact model cannot take an infinite weight.
ERROR_FLOOR = 1e-12


class FitError(Exception):
    pass


class Strategy(FFXBuildStrategy):
    # 30 steps over three decades of the elastic-net path in place of ffx's 1000 over seventy.
    # ffx starts every step from zero, so the long tail of tiny alphas took most of the time,
    # and with 40 samples or fewer its models are overfitted and lose on test error anyway.
    num_alphas = 30
    eps = 1e-3


# Interactions and hinges only. Exponents and log10 give inf or nan as soon as an input is
# zero or negative (temperature, threshold shifts), and denominators can put a pole between
# the samples.
APPROACHES = [Approach(use_inter=1, use_denom=0, use_expon=0, use_nonlin=0, use_thresh=1)]


@contextlib.contextmanager
def quiet():
    # ffx prints its progress to stdout, which the bench keeps for its figures.
    log = io.StringIO()
    with contextlib.redirect_stdout(log), warnings.catch_warnings(), \
            np.errstate(all="ignore"), threadpool_limits(limits=1):
        warnings.simplefilter("ignore")
        yield log


def build_models(inputs, output):
    if np.ptp(output) == 0:
        return [ConstantModel(output[0], inputs.shape[1])]
    try:
        return run_ffx(inputs, output)
    except FitError:
        pass

    # ffx starts its elastic-net path at the largest signed correlation of a basis with
    # the output. When none is positive that start is zero, the path is nan and ffx exits.
    # The negated output has positive correlations, so we fit it and negate the models.
    models = run_ffx(inputs, -output)
    for model in models:
        if isinstance(model, ConstantModel):
            model.constant = -model.constant
        else:
            model.coefs_n = [-coefficient for coefficient in model.coefs_n]
    return models


def run_ffx(inputs, output):
    names = [f"x{index}" for index in range(inputs.shape[1])]
    models = []
    with quiet() as log:
        for approach in APPROACHES:
            try:
                models += FFXModelFactory().build(inputs, output, Strategy(approach), names)
            except SystemExit:
                # ffx calls sys.exit() when the elastic net raises a ValueError.
                first_line = log.getvalue().strip().splitlines()[:1]
                raise FitError(f"ffx stopped on a failed elastic-net update {first_line}") from None
    return models


def nmse(predicted, actual):
    actual = np.asarray(actual, dtype=float)
    error = np.mean((np.asarray(predicted, dtype=float) - actual) ** 2)
    return error / np.var(actual)


def pareto_front(complexities, errors):
    kept, best = [], np.inf
    for index in sorted(range(len(errors)), key=lambda k: (complexities[k], errors[k])):
        if errors[index] < best:
            kept.append(index)
            best = errors[index]
    return kept


def inverse_error_weights(errors):
    inverse = 1.0 / np.asarray(errors, dtype=float)
    return inverse / inverse.sum()


class Ensemble:
    """Pareto models of one train and test split, summed with inverse-test-error weights
    (equations 3 and 4 of the Maricau, De Jonghe and Gielen paper)."""

    def __init__(self, train, test, inputs, output):
        models = build_models(inputs[train], output[train])
        spread = np.var(output)
        floor = ERROR_FLOOR * spread if spread > 0 else 1.0
        errors, usable = [], []
        with quiet():
            for model in models:
                predicted = model.simulate(inputs[test])
                if np.all(np.isfinite(predicted)):
                    usable.append(model)
                    errors.append(max(np.mean((predicted - output[test]) ** 2), floor))
        if not usable:
            raise FitError("no ffx model gives a finite prediction on the test samples")

        kept = pareto_front([model.numBases() for model in usable], errors)
        self.models = [usable[k] for k in kept]
        self.test_errors = np.array([errors[k] for k in kept])
        self.weights = inverse_error_weights(self.test_errors)

    def predict(self, inputs):
        with quiet():
            return sum(weight * model.simulate(inputs)
                       for weight, model in zip(self.weights, self.models))


class Fit:
    def __init__(self, inputs, output, seed, bootstrap_count):
        self.inputs = inputs
        self.output = output
        self.seed = seed
        self.bootstrap_count = bootstrap_count

        train, test = split(len(output), seed)
        self.ensemble = Ensemble(train, test, inputs, output)
        self.pareto = self.ensemble.models
        self.weights = self.ensemble.weights
        self.members = None

    def predict(self, inputs):
        return self.ensemble.predict(as_inputs(inputs, self.inputs.shape[1]))

    def bootstrap_predictions(self, inputs):
        """Predictions of every bootstrap refit, one row each."""
        if self.members is None:
            self.members = [Ensemble(train, test, self.inputs, self.output)
                            for train, test in bootstrap_splits(len(self.output), self.seed,
                                                                self.bootstrap_count)]
        inputs = as_inputs(inputs, self.inputs.shape[1])
        return np.array([member.predict(inputs) for member in self.members])

    def variance(self, inputs):
        return np.var(self.bootstrap_predictions(inputs), axis=0, ddof=1)


def split(count, seed):
    order = np.random.default_rng(seed).permutation(count)
    test_count = max(1, int(round(TEST_FRACTION * count)))
    return np.sort(order[test_count:]), np.sort(order[:test_count])


def bootstrap_splits(count, seed, resamples):
    """Resamples drawn with replacement, each tested on the samples it left out."""
    generator = np.random.default_rng([seed, 1])
    for _ in range(resamples):
        train = np.sort(generator.integers(0, count, count))
        test = np.setdiff1d(np.arange(count), train)
        # Every sample drawn at least once leaves nothing out, so test on them all.
        yield train, (test if len(test) else np.arange(count))


def as_inputs(inputs, width):
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim == 1 and width == 1:
        inputs = inputs[:, None]
    if inputs.ndim != 2 or inputs.shape[1] != width:
        raise ValueError(f"inputs of shape {inputs.shape} for a fit of {width} inputs")
    return inputs


def fit(inputs, output, seed=0, bootstrap_count=BOOTSTRAP_COUNT):
    output = np.asarray(output, dtype=float)
    if output.ndim != 1:
        raise ValueError(f"one output column expected, got shape {output.shape}")
    inputs = np.asarray(inputs, dtype=float)
    inputs = as_inputs(inputs, inputs.shape[1] if inputs.ndim == 2 else 1)
    if len(inputs) != len(output):
        raise ValueError(f"{len(inputs)} input rows against {len(output)} outputs")
    if len(output) < MIN_SAMPLES:
        raise FitError(f"{len(output)} samples, at least {MIN_SAMPLES} are needed")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(output))):
        raise FitError("samples with nan or inf")
    if bootstrap_count < 2:
        raise ValueError("a bootstrap variance needs at least two refits")
    return Fit(inputs, output, seed, bootstrap_count)
