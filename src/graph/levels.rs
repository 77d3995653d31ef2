// ---------------------------------------------------------------------------
// levels.rs   DCCC drive graph, levels and broken feedback edges
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet, VecDeque};

use super::{Graph, NetId};

/// DCCC `from` drives DCCC `to` through the gate nets `nets`.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct DriveEdge {
    pub from: usize,
    pub to: usize,
    pub nets: Vec<NetId>,
}

/// One elementary cycle, closed by the broken edge of the same index.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Loop {
    pub dcccs: Vec<usize>,
    /// Nets carried by the cycle's edges: the storage nets.
    pub nets: Vec<NetId>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct ComponentLevels {
    pub edges: Vec<DriveEdge>,
    /// Strongly connected components with more than one DCCC or a self edge.
    pub components: Vec<Vec<usize>>,
    /// Feedback edges, broken where a depth-first search closed a cycle.
    pub broken: Vec<DriveEdge>,
    pub loops: Vec<Loop>,
    /// Longest-path level of every DCCC on the graph without broken edges.
    pub level: Vec<usize>,
    /// Shortest distance of every DCCC from the input ports.
    pub entry: Vec<usize>,
}

/// Input ports: ports outside the chains that reach only gates.
pub fn input_ports(graph: &Graph) -> Vec<NetId> {
    let gates: BTreeSet<NetId> = graph.channels.iter().map(|channel| channel.gate).collect();
    graph
        .ports
        .iter()
        .copied()
        .filter(|net| {
            !graph.in_chain(*net) && !graph.owner.contains_key(net) && gates.contains(net)
        })
        .collect()
}

pub fn analyse(graph: &Graph) -> ComponentLevels {
    let count = graph.dcccs.len();

    // Drive edges
    let mut carried: BTreeMap<(usize, usize), BTreeSet<NetId>> = BTreeMap::new();
    for (to, dccc) in graph.dcccs.iter().enumerate() {
        for net in &dccc.inputs {
            if let Some(&from) = graph.owner.get(net) {
                carried.entry((from, to)).or_default().insert(*net);
            }
        }
    }
    let edges: Vec<DriveEdge> = carried
        .into_iter()
        .map(|((from, to), nets)| DriveEdge {
            from,
            to,
            nets: nets.into_iter().collect(),
        })
        .collect();
    let mut successors: Vec<Vec<usize>> = vec![Vec::new(); count];
    for (index, edge) in edges.iter().enumerate() {
        successors[edge.from].push(index);
    }

    // Entry distance from the inputs
    let inputs: BTreeSet<NetId> = input_ports(graph).into_iter().collect();
    let mut entry = vec![usize::MAX; count];
    let mut queue = VecDeque::new();
    for (id, dccc) in graph.dcccs.iter().enumerate() {
        if dccc.inputs.iter().any(|net| inputs.contains(net)) {
            entry[id] = 1;
            queue.push_back(id);
        }
    }
    while let Some(id) = queue.pop_front() {
        for &index in &successors[id] {
            let next = edges[index].to;
            if entry[next] == usize::MAX {
                entry[next] = entry[id] + 1;
                queue.push_back(next);
            }
        }
    }

    // Rank for ties: entry distance, then structure, then device names, so
    // that a renaming extraction breaks the same edges
    let rank = structural_rank(graph, &entry, &inputs);
    for list in successors.iter_mut() {
        list.sort_by_key(|&index| rank[edges[index].to]);
    }

    // Strongly connected components
    let component_of = tarjan(count, &edges, &successors);
    let mut members: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
    for (id, &component) in component_of.iter().enumerate() {
        members.entry(component).or_default().push(id);
    }
    let components: Vec<Vec<usize>> = members
        .into_values()
        .filter(|ids| {
            ids.len() > 1
                || edges
                    .iter()
                    .any(|edge| edge.from == ids[0] && edge.to == ids[0])
        })
        .collect();

    // Break cycles inside each component
    let mut broken_index: Vec<usize> = Vec::new();
    let mut loops = Vec::new();
    for ids in &components {
        let inside: BTreeSet<usize> = ids.iter().copied().collect();
        let start = *ids
            .iter()
            .min_by_key(|&&id| rank[id])
            .expect("component has members");
        let mut state = vec![0u8; count];
        let mut parent: Vec<Option<usize>> = vec![None; count];
        dfs(
            start,
            &inside,
            &edges,
            &successors,
            &mut state,
            &mut parent,
            &mut |edge_index| {
                broken_index.push(edge_index);
            },
        );
        for &index in broken_index.iter().skip(loops.len()) {
            loops.push(cycle_of(&edges, &parent, index));
        }
    }
    let broken: Vec<DriveEdge> = broken_index
        .iter()
        .map(|&index| edges[index].clone())
        .collect();

    // Longest path on what is left
    let cut: BTreeSet<usize> = broken_index.iter().copied().collect();
    let mut level = vec![0usize; count];
    let mut indegree = vec![0usize; count];
    for (index, edge) in edges.iter().enumerate() {
        if !cut.contains(&index) {
            indegree[edge.to] += 1;
        }
    }
    let mut ready: VecDeque<usize> = (0..count).filter(|&id| indegree[id] == 0).collect();
    for &id in &ready {
        level[id] = 1;
    }
    while let Some(id) = ready.pop_front() {
        for &index in &successors[id] {
            if cut.contains(&index) {
                continue;
            }
            let next = edges[index].to;
            level[next] = level[next].max(level[id] + 1);
            indegree[next] -= 1;
            if indegree[next] == 0 {
                ready.push_back(next);
            }
        }
    }

    ComponentLevels {
        edges,
        components,
        broken,
        loops,
        level,
        entry,
    }
}

/// Position of every DCCC when sorted by entry distance, then by input ports
/// seen (more first), channel count (more first) and first device name.
fn structural_rank(graph: &Graph, entry: &[usize], inputs: &BTreeSet<NetId>) -> Vec<usize> {
    let mut order: Vec<usize> = (0..graph.dcccs.len()).collect();
    let key = |id: usize| {
        let dccc = &graph.dcccs[id];
        let ports: Vec<&str> = dccc
            .inputs
            .iter()
            .filter(|net| inputs.contains(net))
            .map(|&net| graph.name(net))
            .collect();
        (
            entry[id],
            std::cmp::Reverse(ports.len()),
            std::cmp::Reverse(dccc.channels.len()),
            ports,
        )
    };
    order.sort_by(|&left, &right| key(left).cmp(&key(right)).then(left.cmp(&right)));
    let mut rank = vec![0; order.len()];
    for (position, id) in order.into_iter().enumerate() {
        rank[id] = position;
    }
    rank
}

fn dfs(
    node: usize,
    inside: &BTreeSet<usize>,
    edges: &[DriveEdge],
    successors: &[Vec<usize>],
    state: &mut [u8],
    parent: &mut [Option<usize>],
    on_back_edge: &mut dyn FnMut(usize),
) {
    state[node] = 1;
    for &index in &successors[node] {
        let next = edges[index].to;
        if !inside.contains(&next) {
            continue;
        }
        match state[next] {
            0 => {
                parent[next] = Some(index);
                dfs(next, inside, edges, successors, state, parent, on_back_edge);
            }
            1 => on_back_edge(index),
            _ => {}
        }
    }
    state[node] = 2;
}

/// The cycle that a back edge closes: the edge plus the tree path from its
/// head down to its tail.
fn cycle_of(edges: &[DriveEdge], parent: &[Option<usize>], back: usize) -> Loop {
    let head = edges[back].to;
    let mut path = vec![back];
    let mut node = edges[back].from;
    while node != head {
        let index = parent[node].expect("back edge head is an ancestor");
        path.push(index);
        node = edges[index].from;
    }
    path.reverse();
    let mut dcccs: Vec<usize> = path.iter().map(|&index| edges[index].from).collect();
    dcccs.sort_unstable();
    dcccs.dedup();
    let mut nets: Vec<NetId> = path
        .iter()
        .flat_map(|&index| edges[index].nets.iter().copied())
        .collect();
    nets.sort_unstable();
    nets.dedup();
    Loop { dcccs, nets }
}

fn tarjan(count: usize, edges: &[DriveEdge], successors: &[Vec<usize>]) -> Vec<usize> {
    struct State {
        index: Vec<Option<usize>>,
        low: Vec<usize>,
        on_stack: Vec<bool>,
        stack: Vec<usize>,
        next: usize,
        component: Vec<usize>,
        components: usize,
    }
    fn visit(node: usize, edges: &[DriveEdge], successors: &[Vec<usize>], s: &mut State) {
        s.index[node] = Some(s.next);
        s.low[node] = s.next;
        s.next += 1;
        s.stack.push(node);
        s.on_stack[node] = true;
        for &edge in &successors[node] {
            let next = edges[edge].to;
            match s.index[next] {
                None => {
                    visit(next, edges, successors, s);
                    s.low[node] = s.low[node].min(s.low[next]);
                }
                Some(index) if s.on_stack[next] => s.low[node] = s.low[node].min(index),
                _ => {}
            }
        }
        if Some(s.low[node]) == s.index[node] {
            loop {
                let member = s.stack.pop().expect("tarjan stack");
                s.on_stack[member] = false;
                s.component[member] = s.components;
                if member == node {
                    break;
                }
            }
            s.components += 1;
        }
    }
    let mut s = State {
        index: vec![None; count],
        low: vec![0; count],
        on_stack: vec![false; count],
        stack: Vec::new(),
        next: 0,
        component: vec![0; count],
        components: 0,
    };
    for node in 0..count {
        if s.index[node].is_none() {
            visit(node, edges, successors, &mut s);
        }
    }
    s.component
}
