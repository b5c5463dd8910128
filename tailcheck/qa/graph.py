# ==============================================================================
# graph.py : net graph of nets and device terminals
# ==============================================================================
import networkx as nx

GATE = "G"
BULK = "B"
SD   = ("SD0", "SD1")                   # S and D, in net order


def build(extraction):
    """Nets and device terminals; a terminal joins its device and its net."""
    graph = nx.Graph()
    for net in extraction.nets.values():
        graph.add_node(("net", net.id), kind="net", name=net.name, labels=net.labels)
    for device in extraction.devices:
        graph.add_node(("device", device.name), kind="device", device=device)
        for terminal, net in ((GATE, device.gate), (SD[0], device.sd[0]), (SD[1], device.sd[1]),
                              (BULK, device.bulk)):
            node = ("terminal", device.name, terminal)
            graph.add_node(node, kind="terminal", terminal=terminal)
            graph.add_edge(("device", device.name), node)
            graph.add_edge(node, ("net", net))
    return graph


# ------------------------------------------------------------------------------
# Queries
# ------------------------------------------------------------------------------
def devices(graph):
    return [data["device"] for _, data in graph.nodes(data=True) if data["kind"] == "device"]


def net_of(graph, device, terminal):
    """Net id on one terminal of a device."""
    (net,) = [node[1] for node in graph.neighbors(("terminal", device.name, terminal)) if node[0] == "net"]
    return net


def sd_nets(graph, device):
    return tuple(net_of(graph, device, terminal) for terminal in SD)


def on_net(graph, net, terminals):
    """Devices with one of the given terminals on a net."""
    found = []
    for node in graph.neighbors(("net", net)):
        if node[0] == "terminal" and node[2] in terminals:
            found.append(graph.nodes[("device", node[1])]["device"])
    return found


def diode(graph, device):
    """Drain and source of a diode-connected device, else None."""
    gate = net_of(graph, device, GATE)
    sd   = sd_nets(graph, device)
    if gate not in sd or sd[0] == sd[1]:
        return None
    return gate, sd[1] if sd[0] == gate else sd[0]
