// ---------------------------------------------------------------------------
// net_shape.cpp  output net shapes of the calibration chains
// ---------------------------------------------------------------------------
#include "calibrate/net_shape.hpp"
#include "common/error.hpp"

#include <fmt/format.h>
#include <set>
#include <utility>

namespace dapath::calibrate {

namespace {

const char* edge_word(bool rises) { return rises ? "rise" : "fall"; }

}  // namespace

const std::vector<double>& calibration_shares()
{
    static const std::vector<double> shares = {0.001, 0.01, 0.03, 0.05, 0.1,  0.15, 0.2,  0.25, 0.3,
                                               0.35,  0.4,  0.45, 0.5,  0.55, 0.6,  0.65, 0.7,  0.75,
                                               0.8,   0.85, 0.9,  0.95, 0.97, 0.99, 0.995};
    return shares;
}

spice::Waveform net_shape(const StageResult& stage, int edge, double vdd, const spice::Thresholds& thresholds,
                          const std::vector<double>& shares)
{
    if (edge != 0 && edge != 1)
        throw Error(fmt::format("{} {} to {}: no input edge {}", stage.cell, stage.input, stage.output, edge));
    const NetSamples& net = stage.edges[edge].output_net;
    try {
        return spice::from_samples(net.times, net.volts, vdd, net.rises, thresholds, shares);
    } catch (const Error& error) {
        throw Error(fmt::format("{} {} to {}, input {}, output {}: {}", stage.cell, stage.input, stage.output,
                                edge == 0 ? "rise" : "fall", edge_word(net.rises), error.what()));
    }
}

namespace {

struct Contribution {
    std::string name;
    spice::Waveform waveform;
};

// Mean time at each share, normalised again, because average() takes only
// two waveforms
spice::Waveform mean_shape(const std::vector<spice::Waveform>& shapes, const spice::Thresholds& thresholds)
{
    if (shapes.empty())
        throw Error("mean of no net shapes");
    spice::Waveform mean;
    mean.shares = shapes.front().shares;
    mean.times.assign(mean.shares.size(), 0.0);
    for (const auto& shape : shapes) {
        if (shape.shares != mean.shares || shape.times.size() != mean.shares.size())
            throw Error("net shapes on different shares cannot be averaged");
        for (size_t i = 0; i < mean.times.size(); ++i)
            mean.times[i] += shape.times[i] / double(shapes.size());
    }

    const double delay = spice::time_at(mean, thresholds.input_rise);
    const double window =
        spice::time_at(mean, thresholds.slew_upper_rise) - spice::time_at(mean, thresholds.slew_lower_rise);
    if (!(window > 0))
        throw Error("mean net shape has no time between its slew thresholds");
    for (double& time : mean.times)
        time = (time - delay) / window;
    spice::validate(mean, thresholds);
    return mean;
}

// the waveform with the contributing edge furthest from it, the first on a tie
Shape shape_of(spice::Waveform waveform, const std::vector<Contribution>& edges)
{
    Shape shape;
    shape.waveform = std::move(waveform);
    shape.edges = int(edges.size());
    for (const auto& edge : edges) {
        const double difference = spice::largest_difference(edge.waveform, shape.waveform);
        if (shape.widest_edge.empty() || difference > shape.largest_difference) {
            shape.largest_difference = difference;
            shape.widest_edge = edge.name;
        }
    }
    return shape;
}

void check_fanout_stage(const ChainResult& result, const std::string& context)
{
    const StageResult& first = result.stages.front();
    const std::vector<std::string> four(4, std::string(kChainEndCell) + "/" + kChainEndInput);
    if (first.cell != kChainEndCell || first.input != kChainEndInput || first.output != kChainEndOutput ||
        first.load.pins != four)
        throw Error(fmt::format("{}: first stage is {} {} to {} loaded by {}, not an {} driving four {} inputs",
                                context, first.cell, first.input, first.output, fmt::join(first.load.pins, ", "),
                                kChainEndCell, kChainEndCell));
}

}  // namespace

Shapes chain_shapes(const std::vector<ChainResult>& results, const ChainCorner& corner)
{
    const spice::Thresholds& thresholds = corner.setup.thresholds;
    const double vdd = corner.setup.conditions.vdd;
    const std::vector<double>& shares = calibration_shares();
    const std::string context = "net shapes at " + corner.setup.name;
    if (results.empty())
        throw Error(context + ": no chain results");

    Shapes shapes;
    shapes.corner = corner.setup.name;
    std::set<std::string> seen;
    bool fanout_found = false;
    std::vector<spice::Waveform> stage_means;
    std::vector<Contribution> all_edges;

    for (const auto& result : results) {
        if (result.corner != corner.setup.name)
            throw Error(fmt::format("{}: chain {} ran at {}", context, result.chain, result.corner));
        if (!seen.insert(result.chain).second)
            throw Error(fmt::format("{}: chain {} is given twice", context, result.chain));
        if (result.stages.empty())
            throw Error(fmt::format("{}: chain {} has no stage", context, result.chain));

        for (size_t k = 0; k < result.stages.size(); ++k) {
            const StageResult& stage = result.stages[k];
            const std::string where = fmt::format("{} stage {}", result.chain, k + 1);

            // output rise and fall of the stage
            if (stage.edges[0].output_net.rises == stage.edges[1].output_net.rises)
                throw Error(fmt::format("{}: {}: both output edges {}", context, where,
                                        edge_word(stage.edges[0].output_net.rises)));
            std::vector<Contribution> pair;
            for (int edge = 0; edge < 2; ++edge) {
                const NetSamples& net = stage.edges[edge].output_net;
                try {
                    pair.push_back({fmt::format("{} output {}", where, edge_word(net.rises)),
                                    net_shape(stage, edge, vdd, thresholds, shares)});
                } catch (const Error& error) {
                    throw Error(fmt::format("{}: {}: {}", context, where, error.what()));
                }
            }
            if (!stage.edges[0].output_net.rises)
                std::swap(pair[0], pair[1]);
            spice::Waveform mean = spice::average(pair[0].waveform, pair[1].waveform, thresholds);

            if (result.chain == kFanoutChain && k == 0) {
                check_fanout_stage(result, context + ": " + result.chain);
                shapes.fanout_of_four = shape_of(mean, pair);
                fanout_found = true;
            }
            stage_means.push_back(std::move(mean));
            all_edges.insert(all_edges.end(), pair.begin(), pair.end());
        }
    }
    if (!fanout_found)
        throw Error(fmt::format("{}: no result of {}", context, kFanoutChain));

    shapes.own_nets = shape_of(mean_shape(stage_means, thresholds), all_edges);
    return shapes;
}

}  // namespace dapath::calibrate
