/* OSDI probe for the Newton study */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <math.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

/* The exported tables are copies of the wrapped library's, filled when ngspice loads
 * this file, with the evaluation entry replaced by probe(). The sizes are those of the
 * kit's psp103.osdi (nm -S), and init() refuses a library whose layout differs. */
uint32_t OSDI_VERSION_MAJOR, OSDI_VERSION_MINOR, OSDI_NUM_DESCRIPTORS, OSDI_DESCRIPTOR_SIZE;
uint32_t OSDI_NATURES_LEN, OSDI_DISCIPLINES_LEN, OSDI_ATTRIBUTES_LEN;
unsigned char OSDI_DESCRIPTORS[0x168] __attribute__((aligned(16)));
unsigned char OSDI_NATURES[0x200] __attribute__((aligned(16)));
unsigned char OSDI_DISCIPLINES[0x1b8] __attribute__((aligned(16)));
unsigned char OSDI_ATTRIBUTES[0x780] __attribute__((aligned(16)));
void *osdi_log = NULL;

/* Offsets in the OSDI 0.3 descriptor and simulation info (x86-64) */
enum { NODE_MAP = 96, EVAL = 152, ABSTIME = 32, PREV_SOLVE = 40 };

typedef uint32_t (*eval_t)(void *, void *, void *, void *);
static eval_t wrapped;
static void **wrapped_log;
static double start = 1e30, limit = 3.0;
static long reported = 0, most = 400, calls = 0;
static uint32_t map_offset;

static void take(void *library, const char *name, void *copy, size_t size) {
    void *table = dlsym(library, name);
    if (!table) {
        fprintf(stderr, "probe: the wrapped library has no %s\n", name);
        exit(3);
    }
    memcpy(copy, table, size);
}

/* Report the device's terminal voltages when one lies past the limit, then evaluate */
static uint32_t probe(void *handle, void *instance, void *model, void *info) {
    double time = *(double *)((char *)info + ABSTIME);
    const double *solution = *(const double **)((char *)info + PREV_SOLVE);
    if (wrapped_log)
        *wrapped_log = osdi_log;
    calls++;
    if (time >= start && reported < most) {
        uint32_t *map = (uint32_t *)((char *)instance + map_offset);
        int outside = 0;
        for (int i = 0; i < 4; i++)
            if (!(fabs(solution[map[i]]) <= limit))
                outside = 1;
        if (outside) {
            const char *name = *(const char **)((char *)handle + 8);
            fprintf(stderr, "probe %ld t=%.6e call=%ld %s d=%.4g g=%.4g s=%.4g b=%.4g\n", reported, time, calls,
                    name, solution[map[0]], solution[map[1]], solution[map[2]], solution[map[3]]);
            reported++;
        }
    }
    return wrapped(handle, instance, model, info);
}

/* Load the wrapped library, copy its tables and put probe() in place of its evaluation */
__attribute__((constructor)) static void init(void) {
    const char *path = getenv("PROBE_LIBRARY");
    if (!path) {
        fprintf(stderr, "probe: PROBE_LIBRARY is not set\n");
        exit(3);
    }
    void *library = dlopen(path, RTLD_NOW | RTLD_LOCAL);
    if (!library) {
        fprintf(stderr, "probe: %s\n", dlerror());
        exit(3);
    }
    const char *counts[] = {"OSDI_VERSION_MAJOR", "OSDI_VERSION_MINOR", "OSDI_NUM_DESCRIPTORS", "OSDI_DESCRIPTOR_SIZE",
                            "OSDI_NATURES_LEN", "OSDI_DISCIPLINES_LEN", "OSDI_ATTRIBUTES_LEN"};
    uint32_t *values[] = {&OSDI_VERSION_MAJOR, &OSDI_VERSION_MINOR, &OSDI_NUM_DESCRIPTORS, &OSDI_DESCRIPTOR_SIZE,
                          &OSDI_NATURES_LEN, &OSDI_DISCIPLINES_LEN, &OSDI_ATTRIBUTES_LEN};
    for (int i = 0; i < 7; i++)
        take(library, counts[i], values[i], sizeof(uint32_t));
    if (OSDI_NUM_DESCRIPTORS != 1 || OSDI_DESCRIPTOR_SIZE != sizeof OSDI_DESCRIPTORS) {
        fprintf(stderr, "probe: %s holds %u descriptors of %u bytes, not one of %zu\n", path, OSDI_NUM_DESCRIPTORS,
                OSDI_DESCRIPTOR_SIZE, sizeof OSDI_DESCRIPTORS);
        exit(3);
    }
    take(library, "OSDI_DESCRIPTORS", OSDI_DESCRIPTORS, sizeof OSDI_DESCRIPTORS);
    take(library, "OSDI_NATURES", OSDI_NATURES, sizeof OSDI_NATURES);
    take(library, "OSDI_DISCIPLINES", OSDI_DISCIPLINES, sizeof OSDI_DISCIPLINES);
    take(library, "OSDI_ATTRIBUTES", OSDI_ATTRIBUTES, sizeof OSDI_ATTRIBUTES);
    wrapped_log = (void **)dlsym(library, "osdi_log");
    void *evaluation = dlsym(library, "eval_0");
    if (!evaluation || *(void **)(OSDI_DESCRIPTORS + EVAL) != evaluation) {
        fprintf(stderr, "probe: the evaluation entry of %s is not where OSDI 0.3 puts it\n", path);
        exit(3);
    }
    wrapped = (eval_t)evaluation;
    *(void **)(OSDI_DESCRIPTORS + EVAL) = (void *)probe;
    map_offset = *(uint32_t *)(OSDI_DESCRIPTORS + NODE_MAP);

    /* Read the window and the limit, refusing a value that is not a number */
    const char *names[] = {"PROBE_START", "PROBE_LIMIT", "PROBE_MOST"};
    for (int i = 0; i < 3; i++) {
        const char *text = getenv(names[i]);
        if (!text)
            continue;
        char *end;
        double value = strtod(text, &end);
        if (end == text || *end) {
            fprintf(stderr, "probe: %s is not a number: %s\n", names[i], text);
            exit(3);
        }
        if (i == 0) start = value;
        if (i == 1) limit = value;
        if (i == 2) most = (long)value;
    }
    fprintf(stderr, "probe: wrapping %s from %g s, limit %g V\n", path, start, limit);
}
